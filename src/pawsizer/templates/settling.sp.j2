{% from "bench.j2" import title, models, package, digital, solver -%}
{{ title("settling", form, top.name, source, "acquisition from the opposite full scale, 200 ns track against a long one") }}

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
{{ solver() }}

*** Parameters
.param vdd={{ b.vdd }} vcm={{ b.vcm }} vrefp={{ b.vrefp }} vrefm={{ b.vrefm }} edge={{ b.edge | ns }}
.param vip={{ b.vcm }} vin={{ b.vcm }} up0=0 dn0=1
.param ts={{ b.start | ns }} tf={{ (b.start + b.track) | ns }} th={{ (b.start + b.track + b.settle) | ns }}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
{{ package("vinp", "{vip}", b.package.vinp) }}
{{ package("vinn", "{vin}", b.package.vinn) }}
{{ package("vcm", "{vcm}", b.package.vcm) }}
{{ package("vrefp", "{vrefp}", b.package.vrefp) }}
{{ package("vrefm", "{vrefm}", b.package.vrefm) }}
* sample rises at ts and falls at tf; the previous code holds until ts
vsample sample 0 pwl(0 0 {ts} 0 {ts+edge} {vdd} {tf} {vdd} {tf+edge} 0)
vtest_hold test_hold 0 0
{% for k in b.msb -%}
{{ digital("z" ~ k, "pwl(0 0 {th} 0 {th+edge} {vdd})") }}
{{ digital("u" ~ k, "pwl(0 {up0*vdd} {ts} {up0*vdd} {ts+edge} 0)") }}
{{ digital("d" ~ k, "pwl(0 {dn0*vdd} {ts} {dn0*vdd} {ts+edge} 0)") }}
{% endfor -%}
{% for k in b.lsb -%}
{{ digital("z" ~ k, "pwl(0 0 {ts} 0 {ts+edge} {vdd})") }}
{{ digital("u" ~ k, "pwl(0 {up0*vdd} {ts} {up0*vdd} {ts+edge} 0)") }}
{{ digital("d" ~ k, "pwl(0 {dn0*vdd} {ts} {dn0*vdd} {ts+edge} 0)") }}
{% endfor %}
*** Front end
xdut vinp vinn vcm vrefp vrefm topp topn sample test_hold{% for k in b.bits %} z{{ k }}{% endfor %}{% for k in b.bits %} u{{ k }}{% endfor %}{% for k in b.bits %} d{{ k }}{% endfor %} vdd vss {{ top.name }}

* top plates and LSB nodes at vcm from the previous conversion
.ic v(topp)={{ b.vcm }} v(topn)={{ b.vcm }} v(xdut.lsbp)={{ b.vcm }} v(xdut.lsbn)={{ b.vcm }}

*** Control
.control

* differential input of each case
{%- for case in b.cases %}
echo input_{{ case.name }} = {{ '%g' % (case.vip - case.vin) }}
{%- endfor %}
{%- for case in b.cases %}
{%- for run in b.runs %}

* {{ case.about }}, {{ run.about }}
alterparam vip={{ case.vip }}
alterparam vin={{ case.vin }}
alterparam up0={{ case.up }}
alterparam dn0={{ case.down }}
alterparam tf={{ (b.start + run.track) | ns }}
alterparam th={{ (b.start + run.track + b.settle) | ns }}
reset
tran {{ b.step | ns }} {{ (b.start + run.track + b.settle + b.hold) | ns }}
let held = v(topp) - v(topn)
meas tran held_{{ case.name }}_{{ run.name }} find held at={{ (b.start + run.track + b.settle + b.hold) | ns }}
{%- if run.name != "long" %}
let top_high = v(topp) * (v(topp) ge v(topn)) + v(topn) * (v(topp) lt v(topn))
let top_low = v(topp) * (v(topp) le v(topn)) + v(topn) * (v(topp) gt v(topn))
meas tran top_max_{{ case.name }}{{ '' if run.name == 'short' else '_' ~ run.name }} max top_high from={{ b.start | ns }} to={{ (b.start + run.track) | ns }}
meas tran top_min_{{ case.name }}{{ '' if run.name == 'short' else '_' ~ run.name }} min top_low from={{ b.start | ns }} to={{ (b.start + run.track) | ns }}
meas tran top_reset_{{ case.name }}{{ '' if run.name == 'short' else '_' ~ run.name }} find top_high when v(xdut.phi_reset)={{ b.vdd / 2 }} fall=1
{%- endif %}
{%- endfor %}
{%- endfor %}
quit
.endc
.end
