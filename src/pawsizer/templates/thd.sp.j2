{% from "bench.j2" import title, models, package, digital, solver, tran -%}
{%- if form == "full" -%}
{{ title(bench, form, top.name, source, "THD of the held samples: a differential sine converted at the sample rate, the bit cycles held") }}
{%- else -%}
{{ title(bench, form, top.name, source, "THD of the track phase: a differential sine tracked, its charge-weighted top-node quantity read at the sampling instants") }}
{%- endif %}

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
{{ solver(b.accuracy) }}

*** Parameters
.param vdd={{ b.vdd }} vcm={{ b.vcm }} vrefp={{ b.vrefp }} vrefm={{ b.vrefm }} edge={{ b.edge | ns }}
* tone: bin {{ b.bin }} of {{ b.points }} points at the sample rate, {{ b.bin }}/{{ b.points }} x {{ '%g' % (1 / b.period / 1e6) }} MHz; each side swings a quarter of
* the differential peak-to-peak amplitude
.param fin={ {{- b.bin }}/{{ b.points }}*{{ '%g' % (1 / b.period) -}} } amp={{ '%g' % b.amplitude }}
.param period={{ b.period | ns }} ts={{ b.start | ns }} track={{ b.track | ns }} settle={{ b.settle | ns }}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
{{ package("vinp", "sin({vcm} {amp} {fin})", b.package.vinp, inductance=False) }}
{{ package("vinn", "sin({vcm} {-amp} {fin})", b.package.vinn, inductance=False) }}
{{ package("vcm", "{vcm}", b.package.vcm) }}
{{ package("vrefp", "{vrefp}", b.package.vrefp) }}
{{ package("vrefm", "{vrefm}", b.package.vrefm) }}
{%- if form == "full" %}
* {{ b.count }} conversions: sample rises at ts each period and falls after the track; every group
* holds on vcm from {{ b.settle | ns }}s after the sampling edge to the next track, the bit cycles held
vsample sample 0 pulse(0 {vdd} {ts} {edge} {edge} {track-edge} {period})
vtest_hold test_hold 0 0
{%- else %}
* the track phase held: sample high and no edge, so M1, M1L and the input gates stay on
vsample sample 0 {vdd}
vtest_hold test_hold 0 0
{%- endif %}
* the MSB groups off their references, the LSB groups on vcm
{% for k in b.msb -%}
{{ digital("z" ~ k, "pulse(0 {vdd} {ts+track+settle} {edge} {edge} {period-track-settle-2*edge} {period})" if form == "full" else "0") }}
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
{%- if form == "full" %}

* top plates and LSB nodes at vcm from the previous conversion
.ic v(topp)={{ b.vcm }} v(topn)={{ b.vcm }} v(xdut.lsbp)={{ b.vcm }} v(xdut.lsbn)={{ b.vcm }}
{%- endif %}

*** Measures
.control
echo thd_bin = {{ b.bin }}
echo thd_points = {{ b.points }}
{{ tran(b.accuracy, b.end) }}
{%- if form == "full" %}

* held differential top plate, {{ (b.settle + b.hold) | ns }}s after each sampling edge
let sampled = v(topp) - v(topn)
{%- else %}

* charge-weighted top-node quantity of each side, referred to the input: the MSB groups'
* bottom plates, the bridge to the LSB node and the top node's parasitic, weights of the sizing
{%- for side in ("p", "n") %}
let q{{ side }} = {% for k in b.msb %}{{ '%.6g' % b.weights.groups[k] }}*(v(xdut.bot{{ side }}_{{ k }})-v(top{{ side }})) + {% endfor %}{{ '%.6g' % b.weights.bridge }}*(v(xdut.lsb{{ side }})-v(top{{ side }})) - {{ '%.6g' % b.weights.parasitic }}*v(top{{ side }})
{%- endfor %}
let sampled = qp - qn
{%- endif %}
{%- for read in b.reads %}
meas tran sample_{{ loop.index0 }} find sampled at={{ read | ns }}
{%- endfor %}
quit
.endc
.end
