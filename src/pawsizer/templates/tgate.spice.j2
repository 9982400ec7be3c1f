{% from "macros.j2" import header, mos %}{{ header("tgate", source) }}
.subckt tgate a b gn gp vdd vss
{{ mos("MN", "b", "gn", "a", "vss", gate.n) }}
{{ mos("MP", "b", "gp", "a", "vdd", gate.p) }}
.ends tgate
