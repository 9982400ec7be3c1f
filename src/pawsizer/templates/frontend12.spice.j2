{% from "macros.j2" import header, multiplier, nmos, pmos, delay with context %}{{ header(top.name, source) }}
{%- macro device(name, d, g, s, b, dev) -%}
{%- if expand and dev.fingers > 1 -%}
{%- for index in range(dev.fingers) %}
X{{ name }}_f{{ index }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} L={{ '%g' % dev.length_um }} W={{ '%g' % dev.finger_um }} m=1
{%- endfor -%}
{%- else %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} L={{ '%g' % dev.length_um }} W={{ '%g' % dev.finger_um }} {{ multiplier(dev.fingers) }}
{%- endif -%}
{%- endmacro -%}
{%- macro chain(item) -%}
{%- set nets = item.nets() -%}
{%- for stage in item.stages -%}
{%- set i = loop.index0 -%}
{{ device(item.name ~ "_n" ~ (i + 1), nets[i + 1], nets[i], "vss", "vss", stage.n) }}
{{- device(item.name ~ "_p" ~ (i + 1), nets[i + 1], nets[i], "vdd", "vdd", stage.p) }}
{%- endfor -%}
{%- endmacro -%}
{%- macro gate(item) -%}
{%- set n = inverter.n.finger_um -%}
{%- set p = inverter.p.finger_um -%}
{%- set o = item.output -%}
{%- set i = item.inputs -%}
{%- if item.kind == "inv" -%}
{{ nmos(item.name ~ "_n", o, i[0], "vss", n, 0.15) }}
{{- pmos(item.name ~ "_p", o, i[0], "vdd", p, 0.15) }}
{%- elif item.kind == "nand2" -%}
{{ nmos(item.name ~ "_na", o, i[0], item.name ~ "_s", n, 0.15) }}
{{- nmos(item.name ~ "_nb", item.name ~ "_s", i[1], "vss", n, 0.15) }}
{{- pmos(item.name ~ "_pa", o, i[0], "vdd", p, 0.15) }}
{{- pmos(item.name ~ "_pb", o, i[1], "vdd", p, 0.15) }}
{%- elif item.kind == "nor2" -%}
{{ nmos(item.name ~ "_na", o, i[0], "vss", n, 0.15) }}
{{- nmos(item.name ~ "_nb", o, i[1], "vss", n, 0.15) }}
{{- pmos(item.name ~ "_pa", item.name ~ "_s", i[0], "vdd", p, 0.15) }}
{{- pmos(item.name ~ "_pb", o, i[1], item.name ~ "_s", p, 0.15) }}
{%- elif item.kind == "aoi21" -%}
{{ nmos(item.name ~ "_na", o, i[0], item.name ~ "_n", n, 0.15) }}
{{- nmos(item.name ~ "_nb", item.name ~ "_n", i[1], "vss", n, 0.15) }}
{{- nmos(item.name ~ "_nc", o, i[2], "vss", n, 0.15) }}
{{- pmos(item.name ~ "_pa", item.name ~ "_p", i[0], "vdd", p, 0.15) }}
{{- pmos(item.name ~ "_pb", item.name ~ "_p", i[1], "vdd", p, 0.15) }}
{{- pmos(item.name ~ "_pc", o, i[2], item.name ~ "_p", p, 0.15) }}
{%- endif -%}
{%- endmacro %}

* phase generator: phi_top (M1, M1L), phi_reset (M4 of the MSB groups), phi_bottom (M2/M3)
* and phi_track, which holds M4 of the MSB groups off until a gap after phi_bottom falls
.subckt phases sample test_hold phi_top phi_bottom phi_reset phi_track vdd vss
{%- for item in phases.chains %}
{{ chain(item) }}
{%- endfor %}
{%- for item in phases.gates %}
{{ gate(item) }}
{%- endfor %}
{%- for item in phases.delays %}
{{ delay(item) }}
{%- endfor %}
.ends phases

* switch bank of one side: M1, M1L and the switches of every group with their drivers
.subckt bank {{ top.bank_ports() | join(" ") }}
* switches
{%- for item in bank.switches %}
{{ device(item.name, item.drain, item.gate, item.source, item.bulk, item.mos) }}
{%- endfor %}
* drivers
{%- for item in bank.chains %}
{{ chain(item) }}
{%- endfor %}
* gate logic
{%- for item in bank.gates %}
{{ gate(item) }}
{%- endfor %}
.ends bank

* capacitor array of one side, top plates first: MSB groups on top, LSB groups and the
* termination unit on lsb, and the bridge; vss takes the dummies and the shield of the layout
.subckt cdac {{ top.cdac_ports() | join(" ") }}
{%- for group in top.groups %}
{%- set node = "top" if group.node == "top" else "lsb" %}
{%- if expand %}
{%- for index in range(group.units) %}
XC{{ group.group }}_u{{ index }} {{ node }} bot{{ group.group }} sky130_fd_pr__cap_mim_m3_1 W={{ '%g' % unit.w_um }} L={{ '%g' % unit.l_um }} m=1
{%- endfor %}
{%- else %}
XC{{ group.group }} {{ node }} bot{{ group.group }} sky130_fd_pr__cap_mim_m3_1 W={{ '%g' % unit.w_um }} L={{ '%g' % unit.l_um }} {{ multiplier(group.units) }}
{%- endif %}
{%- endfor %}
XCT lsb vcm sky130_fd_pr__cap_mim_m3_1 W={{ '%g' % unit.w_um }} L={{ '%g' % unit.l_um }} m=1
XCB top lsb sky130_fd_pr__cap_mim_m3_1 W={{ '%g' % bridge.w_um }} L={{ '%g' % bridge.l_um }} m=1
.ends cdac

* front end: two arrays, two banks and the phase generator; the N side's bank takes
* u and d swapped
.subckt {{ top.name }} {{ top.ports() | join(" ") }}
{%- set bits = range(top.bits - 1, -1, -1) %}
{%- for side in ("p", "n") %}
Xcdac{{ side }} top{{ side }} lsb{{ side }}{% for k in bits %} bot{{ side }}_{{ k }}{% endfor %} vcm vss cdac
Xbank{{ side }} vin{{ side }} vcm vrefp vrefm top{{ side }} lsb{{ side }}{% for k in bits %} bot{{ side }}_{{ k }}{% endfor %}{% for k in bits %} z{{ k }}{% endfor %}{% for k in bits %} {{ "u" if side == "p" else "d" }}{{ k }}{% endfor %}{% for k in bits %} {{ "d" if side == "p" else "u" }}{{ k }}{% endfor %} phi_top phi_bottom phi_reset phi_track vdd vss bank
{%- endfor %}
Xphases sample test_hold phi_top phi_bottom phi_reset phi_track vdd vss phases
.ends {{ top.name }}
