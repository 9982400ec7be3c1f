{% from "bench.j2" import models -%}
* group_slice bottom-plate settling through M2/M3 at {{ corner.name }}, on {{ label }}
* rendered by tests/test_extraction_equivalence.py

*** Includes
{{ models(cards, corner) }}
.include {{ netlist }}
.options klu reltol={{ reltol }} method=gear

*** Parameters
.param vdd={{ spec.vdd }} vcm={{ spec.vcm }} vrefp={{ spec.vrefp }} vrefm={{ spec.vrefm }}
.param edge={{ spec.devices.edge | ns }} ts={{ start | ns }}

*** Sources
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefm vrefm 0 {vrefm}
* the input sits at the positive full scale, the far end from the previous code
vvin vin 0 {vrefp}
* the top plate is held at vcm, as M1 holds it in track
vtop top 0 {vcm}
* M6 holds the bottom plate at vrefm until ts, then M2/M3 close
vdn dn 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0)
vtrk trk 0 pwl(0 0 {ts} 0 {ts+edge} {vdd})
vz z 0 0
vup up 0 0

*** Slice
xslice vin vcm vrefp vrefm top bot trk z up dn vdd vss group_slice

*** Control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step | ns }} {{ stop | ns }} 0 {{ step | ns }}
wrdata bottom.dat v(bot) v(vin)
quit
.endc
.end
