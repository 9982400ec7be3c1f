{% from "macros.j2" import header, mos %}{{ header("pswitch", source) }}
.subckt pswitch a b g vdd
{{ mos("MP", "b", "g", "a", "vdd", dev) }}
.ends pswitch
