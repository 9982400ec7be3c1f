{% from "macros.j2" import header, mos %}{{ header("m1gate", source) }}
.subckt m1gate a b gn gp vdd vss
{{ mos("M1N", "b", "gn", "a", "vss", gate.n) }}
{{ mos("M1P", "b", "gp", "a", "vdd", gate.p) }}
.ends m1gate
