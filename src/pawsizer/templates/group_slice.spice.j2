{% from "macros.j2" import header, mos %}{{ header("group_slice", source) }}
.subckt group_slice vin vcm vrefp vrefm top bot trk z up dn vdd vss
* input gate M2/M3 and its drivers
XB1 trk trk_b vdd vss inverter
XB2 trk_b trk_on vdd vss inverter
{{ mos("M2", "bot", "trk_on", "vin", "vss", group.m23.n) }}
{{ mos("M3", "bot", "trk_b", "vin", "vdd", group.m23.p) }}
* hold gate M4 to vcm
XB3 z z_b vdd vss inverter
XB4 z_b z_on vdd vss inverter
{{ mos("M4N", "bot", "z_on", "vcm", "vss", group.m4.n) }}
{{ mos("M4P", "bot", "z_b", "vcm", "vdd", group.m4.p) }}
* DAC switches M5 to vrefp and M6 to vrefm
XB5 up up_b vdd vss inverter
{{ mos("M5", "bot", "up_b", "vrefp", "vdd", group.m5) }}
XB6 dn dn_b vdd vss inverter
XB7 dn_b dn_on vdd vss inverter
{{ mos("M6", "bot", "dn_on", "vrefm", "vss", group.m6) }}
* unit capacitors, top plate first
{% for index in range(group.units) -%}
XC{{ index + 1 }} top bot unitcap
{% endfor -%}
.ends group_slice
