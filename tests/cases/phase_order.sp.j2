{% from "bench.j2" import models, package, digital -%}
* frontend12 phase order at {{ corner.name }}: one track of {{ track | ns }} with every gate net written
* rendered by tests/test_schematic_benches.py

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
* KLU, as in the benches; the 20 ps step resolves the gaps between the phases
.options klu

*** Parameters
.param vdd={{ spec.vdd }} edge={{ spec.devices.edge | ns }} ts=5n tf={{ (5e-9 + track) | ns }}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
{% for pin, level in levels.items() -%}
{{ package(pin, level, spec.package[pin]) }}
{% endfor -%}
vsample sample 0 pwl(0 0 {ts} 0 {ts+edge} {vdd} {tf} {vdd} {tf+edge} 0)
vtest_hold test_hold 0 0
{% for k in msb -%}
{{ digital("z" ~ k, "0") }}
{% endfor -%}
{% for k in lsb -%}
{{ digital("z" ~ k, "{vdd}") }}
{% endfor -%}
{% for k in bits -%}
{{ digital("u" ~ k, "0") }}
{{ digital("d" ~ k, "0") }}
{% endfor %}
*** Front end
xdut vinp vinn vcm vrefp vrefm topp topn sample test_hold{% for k in bits %} z{{ k }}{% endfor %}{% for k in bits %} u{{ k }}{% endfor %}{% for k in bits %} d{{ k }}{% endfor %} vdd vss frontend12
.ic v(topp)={{ spec.vcm }} v(topn)={{ spec.vcm }} v(xdut.lsbp)={{ spec.vcm }} v(xdut.lsbn)={{ spec.vcm }}

*** Control
.control
set wr_singlescale
set wr_vecnames
tran 0.02n {{ (5e-9 + track + 10e-9) | ns }}
wrdata gates.dat{% for net in nets %} v({{ net }}){% endfor %}
quit
.endc
.end
