{% from "macros.j2" import header, mos %}{{ header("nswitch", source) }}
.subckt nswitch a b g vss
{{ mos("MN", "b", "g", "a", "vss", dev) }}
.ends nswitch
