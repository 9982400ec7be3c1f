{% from "bench.j2" import title, models, package, digital, solver, tran -%}
{{ title("pedestal", form, top.name, source, "signal-dependent pedestal: each level sampled, then reclosed on the same input with M1 and M1L open") }}

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
{{ solver(b.accuracy) }}

*** Parameters
.param vdd={{ b.vdd }} vcm={{ b.vcm }} vrefp={{ b.vrefp }} vrefm={{ b.vrefm }}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
{{ package("vinp", b.vinp, b.package.vinp, inductance=False) }}
{{ package("vinn", b.vinn, b.package.vinn, inductance=False) }}
{{ package("vcm", "{vcm}", b.package.vcm) }}
{{ package("vrefp", "{vrefp}", b.package.vrefp) }}
{{ package("vrefm", "{vrefm}", b.package.vrefm) }}
* each level: sample tracks for {{ b.track | ns }}s and falls (the sampling edge), test_hold
* rises, and sample rises again, which resets the MSB bottom plates to vcm and then recloses
* M2/M3 with M1 and M1L open; the input steps to the next level while M2/M3 are open
vsample sample 0 {{ b.sample }}
vtest_hold test_hold 0 {{ b.test_hold }}
* no code: the MSB groups float between the sampling edge and the reclose, the LSB groups
* stay on vcm
{% for k in b.msb -%}
{{ digital("z" ~ k, "0") }}
{{ digital("u" ~ k, "0") }}
{{ digital("d" ~ k, "0") }}
{% endfor -%}
{% for k in b.lsb -%}
{{ digital("z" ~ k, "{vdd}") }}
{{ digital("u" ~ k, "0") }}
{{ digital("d" ~ k, "0") }}
{% endfor %}
*** Front end
xdut vinp vinn vcm vrefp vrefm topp topn sample test_hold{% for k in b.bits %} z{{ k }}{% endfor %}{% for k in b.bits %} u{{ k }}{% endfor %}{% for k in b.bits %} d{{ k }}{% endfor %} vdd vss {{ top.name }}

* top plates and LSB nodes at vcm from the previous conversion
.ic v(topp)={{ b.vcm }} v(topn)={{ b.vcm }} v(xdut.lsbp)={{ b.vcm }} v(xdut.lsbn)={{ b.vcm }}

*** Measures
.control

* differential input of each level
{%- for level in b.levels %}
echo input_{{ level.name }} = {{ '%.6g' % level.level }}
{%- endfor %}

{{ tran(b.accuracy, b.end) }}
let top = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2 - v(vcm)

* order of the first sampling edge: M1 (phi_top) opens before M2/M3 (phi_bottom)
meas tran t_top when v(xdut.phi_top)={{ b.vdd / 2 }} fall=1
meas tran t_bottom when v(xdut.phi_bottom)={{ b.vdd / 2 }} fall=1
{%- for level in b.levels %}

* {{ level.about }}: held with the bottom plates on vcm at the end of the reclose's reset,
* then with the bottom plates reconnected to the input, differential and common mode
meas tran held_{{ level.name }} find top when v(xdut.phi_reset)={{ b.vdd / 2 }} fall={{ 2 * loop.index }}
meas tran top_{{ level.name }} find top at={{ level.read | ns }}
meas tran common_{{ level.name }} find common at={{ level.read | ns }}
{%- endfor %}
quit
.endc
.end
