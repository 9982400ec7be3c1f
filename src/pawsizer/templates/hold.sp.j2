{% from "bench.j2" import title, models, package, digital, solver, tran -%}
{{ title("hold", form, top.name, source, "charge lost through the open M1 and M1L in a full-scale conversion") }}

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
{{ solver(b.accuracy) }}

*** Parameters
.param vdd={{ b.vdd }} vcm={{ b.vcm }} vrefp={{ b.vrefp }} vrefm={{ b.vrefm }} edge={{ b.edge | ns }}
* late = 1 converts, then recloses M2/M3 with M1 open; late = 0 recloses right after the sampling edge
.param vip={{ b.vrefp }} vin={{ b.vrefm }} late=1
.param {% for k in b.bits | reverse %}b{{ k }}=0 {% endfor %}
.param ts={{ t.start | ns }} tf={{ t.fall | ns }} th={{ t.hold | ns }}
.param t1={{ t.early_test | ns }} t2={{ t.early_sample | ns }} tl1={{ t.late_test | ns }} tl2={{ t.late_sample | ns }}
* start of the bit cycle of each group, MSB first
.param {% for k in b.bits | reverse %}c{{ k }}={{ t.cycles[k] | ns }} {% endfor %}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
{{ package("vinp", "{vip}", b.package.vinp) }}
{{ package("vinn", "{vin}", b.package.vinn) }}
{{ package("vcm", "{vcm}", b.package.vcm) }}
{{ package("vrefp", "{vrefp}", b.package.vrefp) }}
{{ package("vrefm", "{vrefm}", b.package.vrefm) }}
* sample tracks from ts to tf, then rises again at t2 (late = 0) or tl2 (late = 1) with test_hold high
vsample sample 0 pwl(0 0 {ts} 0 {ts+edge} {vdd} {tf} {vdd} {tf+edge} 0 {t2} 0 {t2+edge} {(1-late)*vdd} {tl2} {(1-late)*vdd} {tl2+edge} {vdd})
vtest_hold test_hold 0 pwl(0 0 {t1} 0 {t1+edge} {(1-late)*vdd} {tl1} {(1-late)*vdd} {tl1+edge} {vdd})
* every group holds on vcm from th; each bit cycle moves one group to its reference
{% for k in b.msb -%}
{{ digital("z" ~ k, "pwl(0 {vdd} {ts} {vdd} {ts+edge} 0 {th} 0 {th+edge} {vdd} {t2} {vdd} {t2+edge} {late*vdd} {c" ~ k ~ "} {late*vdd} {c" ~ k ~ "+edge} 0)") }}
{% endfor -%}
{% for k in b.lsb -%}
{{ digital("z" ~ k, "pwl(0 {vdd} {c" ~ k ~ "} {vdd} {c" ~ k ~ "+edge} {(1-late)*vdd} {tl2} {(1-late)*vdd} {tl2+edge} {vdd})") }}
{% endfor -%}
{% for k in b.bits | reverse -%}
{{ digital("u" ~ k, "pwl(0 0 {c" ~ k ~ "} 0 {c" ~ k ~ "+edge} {late*b" ~ k ~ "*vdd} {tl2} {late*b" ~ k ~ "*vdd} {tl2+edge} 0)") }}
{{ digital("d" ~ k, "pwl(0 0 {c" ~ k ~ "} 0 {c" ~ k ~ "+edge} {late*(1-b" ~ k ~ ")*vdd} {tl2} {late*(1-b" ~ k ~ ")*vdd} {tl2+edge} 0)") }}
{% endfor %}
*** Front end
xdut vinp vinn vcm vrefp vrefm topp topn sample test_hold{% for k in b.bits %} z{{ k }}{% endfor %}{% for k in b.bits %} u{{ k }}{% endfor %}{% for k in b.bits %} d{{ k }}{% endfor %} vdd vss {{ top.name }}

* top plates and LSB nodes at vcm from the previous conversion
.ic v(topp)={{ b.vcm }} v(topn)={{ b.vcm }} v(xdut.lsbp)={{ b.vcm }} v(xdut.lsbn)={{ b.vcm }}

*** Control
.control
{%- for sign in b.signs %}
{%- for late in (1, 0) %}

* {{ "+" if sign.name == "p" else "-" }}full scale, code {{ sign.word }}, {{ "reclosed after the conversion" if late else "reclosed right after the sampling edge" }}
alterparam vip={{ sign.vip }}
alterparam vin={{ sign.vin }}
alterparam late={{ late }}
{%- for k in b.bits | reverse %}
alterparam b{{ k }}={{ sign.levels[k] }}
{%- endfor %}
reset
{%- if late %}
{{ tran(b.accuracy, t.read) }}
let top = v(topp) - v(topn)
meas tran held_{{ sign.name }} find top at={{ t.held | ns }}
meas tran late_{{ sign.name }} find top at={{ t.read | ns }}
{%- else %}
{{ tran(b.accuracy, t.early_read) }}
let top = v(topp) - v(topn)
meas tran early_{{ sign.name }} find top at={{ t.early_read | ns }}
{%- endif %}
{%- endfor %}
{%- endfor %}
quit
.endc
.end
