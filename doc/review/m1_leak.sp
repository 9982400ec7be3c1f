* M1 off-state leak in a full-scale hold at ff_hot

* Models
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125

* Parameters
.param vdd=1.8 vcm=0.9 wn=1.5 mn=10 wp=1.5 mp=10

* Sources
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vtopp topp 0 0.1
vtopn topn 0 1.7

* M1 on each side, both halves off
XM1NP vcm 0 topp 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} m={mn}
XM1PP vcm vdd topp vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} m={mp}
XM1NN vcm 0 topn 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wn} m={mn}
XM1PN vcm vdd topn vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} m={mp}

* Control
.control
set num_threads=1
op
let leak_p = i(vtopp)
let leak_n = i(vtopn)
print leak_p leak_n
let lost = abs(leak_p) + abs(leak_n)
let lsb_fc = 0.78125e-3 * 1.7e-12 * 1e15
print lost lsb_fc
quit
.endc
.end
