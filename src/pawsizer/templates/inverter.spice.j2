{% from "macros.j2" import header, mos %}{{ header("inverter", source) }}
.subckt inverter in out vdd vss
{{ mos("MN", "out", "in", "vss", "vss", inv.n) }}
{{ mos("MP", "out", "in", "vdd", "vdd", inv.p) }}
.ends inverter
