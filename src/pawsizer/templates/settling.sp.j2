{% from "bench.j2" import title, models, package, digital, solver, tran -%}
{%- if b.reference == "reclose" -%}
{{ title("settling", form, top.name, source, "acquisition from the opposite full scale, each 200 ns track against its own reclose with M1 open") }}
{%- else -%}
{{ title("settling", form, top.name, source, "acquisition from the opposite full scale, 200 ns track against a long one") }}
{%- endif %}

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
{{ solver(b.accuracy) }}

*** Parameters
.param vdd={{ b.vdd }} vcm={{ b.vcm }} vrefp={{ b.vrefp }} vrefm={{ b.vrefm }} edge={{ b.edge | ns }}
.param vip={{ b.vcm }} vin={{ b.vcm }} up0=0 dn0=1
{%- if b.reference == "reclose" %}
.param ts={{ b.start | ns }} tf={{ (b.start + b.track) | ns }} tt={{ (b.start + b.track + b.reclose.test) | ns }} tr={{ (b.start + b.track + b.reclose.sample) | ns }}
{%- else %}
.param ts={{ b.start | ns }} tf={{ (b.start + b.track) | ns }} th={{ (b.start + b.track + b.settle) | ns }}
{%- endif %}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
{{ package("vinp", "{vip}", b.package.vinp) }}
{{ package("vinn", "{vin}", b.package.vinn) }}
{{ package("vcm", "{vcm}", b.package.vcm) }}
{{ package("vrefp", "{vrefp}", b.package.vrefp) }}
{{ package("vrefm", "{vrefm}", b.package.vrefm) }}
{%- if b.reference == "reclose" %}
* sample rises at ts and falls at tf; test_hold then rises at tt, and sample rises again at
* tr, which resets the MSB bottom plates to vcm and recloses M2/M3 with M1 and M1L open
vsample sample 0 pwl(0 0 {ts} 0 {ts+edge} {vdd} {tf} {vdd} {tf+edge} 0 {tr} 0 {tr+edge} {vdd})
vtest_hold test_hold 0 pwl(0 0 {tt} 0 {tt+edge} {vdd})
* the previous code holds until ts; the MSB groups float from the sampling edge to the reclose
{% for k in b.msb -%}
{{ digital("z" ~ k, "0") }}
{{ digital("u" ~ k, "pwl(0 {up0*vdd} {ts} {up0*vdd} {ts+edge} 0)") }}
{{ digital("d" ~ k, "pwl(0 {dn0*vdd} {ts} {dn0*vdd} {ts+edge} 0)") }}
{% endfor -%}
{%- else %}
* sample rises at ts and falls at tf; the previous code holds until ts
vsample sample 0 pwl(0 0 {ts} 0 {ts+edge} {vdd} {tf} {vdd} {tf+edge} 0)
vtest_hold test_hold 0 0
{% for k in b.msb -%}
{{ digital("z" ~ k, "pwl(0 0 {th} 0 {th+edge} {vdd})") }}
{{ digital("u" ~ k, "pwl(0 {up0*vdd} {ts} {up0*vdd} {ts+edge} 0)") }}
{{ digital("d" ~ k, "pwl(0 {dn0*vdd} {ts} {dn0*vdd} {ts+edge} 0)") }}
{% endfor -%}
{%- endif %}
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
{%- set fall = b.start + run.track %}

* {{ case.about }}, {{ run.about }}
alterparam vip={{ case.vip }}
alterparam vin={{ case.vin }}
alterparam up0={{ case.up }}
alterparam dn0={{ case.down }}
alterparam tf={{ fall | ns }}
{%- if b.reference == "reclose" %}
alterparam tt={{ (fall + b.reclose.test) | ns }}
alterparam tr={{ (fall + b.reclose.sample) | ns }}
reset
{{ tran(b.accuracy, fall + b.reclose.read) }}
let held = v(topp) - v(topn)
* held with the MSB bottom plates on vcm at the end of the reclose's reset, then with them
* reconnected to the input: the settling error and the level's pedestal
meas tran held_{{ case.name }} find held when v(xdut.phi_reset)={{ b.vdd / 2 }} fall=2
meas tran reclosed_{{ case.name }} find held at={{ (fall + b.reclose.read) | ns }}
{%- else %}
alterparam th={{ (fall + b.settle) | ns }}
reset
{{ tran(b.accuracy, fall + b.settle + b.hold) }}
let held = v(topp) - v(topn)
meas tran held_{{ case.name }}_{{ run.name }} find held at={{ (fall + b.settle + b.hold) | ns }}
{%- endif %}
{%- if run.name != "long" %}
let top_high = v(topp) * (v(topp) ge v(topn)) + v(topn) * (v(topp) lt v(topn))
let top_low = v(topp) * (v(topp) le v(topn)) + v(topn) * (v(topp) gt v(topn))
meas tran top_max_{{ case.name }} max top_high from={{ b.start | ns }} to={{ fall | ns }}
meas tran top_min_{{ case.name }} min top_low from={{ b.start | ns }} to={{ fall | ns }}
meas tran top_reset_{{ case.name }} find top_high when v(xdut.phi_reset)={{ b.vdd / 2 }} fall=1
{%- if b.reference == "reclose" %}
* charge-weighted top-node quantity of each side, referred to the input (the weights of the
* sizing), and the last time before the sampling edge that it is 0.5 LSB from its sampled value
{%- for side in ("p", "n") %}
let q{{ side }} = {% for k in b.msb %}{{ '%.6g' % b.weights.groups[k] }}*(v(xdut.bot{{ side }}_{{ k }})-v(top{{ side }})) + {% endfor %}{{ '%.6g' % b.weights.bridge }}*(v(xdut.lsb{{ side }})-v(top{{ side }})) - {{ '%.6g' % b.weights.parasitic }}*v(top{{ side }})
{%- endfor %}
let charge = qp - qn
meas tran sampled_{{ case.name }} find charge at={{ fall | ns }}
let charge_error = abs(charge - sampled_{{ case.name }})
meas tran settled_{{ case.name }} when charge_error={{ '%.6g' % b.threshold }} cross=last from={{ b.start | ns }} to={{ fall | ns }}
{%- endif %}
{%- endif %}
{%- endfor %}
{%- endfor %}
quit
.endc
.end
