* group_slice switch states at tt

* Models and cells
.lib @PDK_LIB@ tt
.include @NETLIST@/inverter.spice
.include @NETLIST@/unitcap.spice
.include @NETLIST@/group_slice.spice
.temp 27

* Parameters
.param vdd=1.8 vcm=0.9 vin=1.2 vrefp=1.7 vrefm=0.1

* Sources
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vin vin 0 {vin}
vrefp vrefp 0 {vrefp}
vrefm vrefm 0 {vrefm}
vtop top 0 {vcm}
vtrk trk 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vz z 0 pwl(0 0 102n 0 103n {vdd} 200n {vdd} 201n 0)
vup up 0 pwl(0 0 202n 0 203n {vdd} 300n {vdd} 301n 0)
vdn dn 0 pwl(0 0 302n 0 303n {vdd})

* DUT
xdut vin vcm vrefp vrefm top bot trk z up dn vdd 0 group_slice

* Measures
.control
set num_threads=1
tran 0.1n 400n
meas tran track find v(bot) at=95n
meas tran hold find v(bot) at=195n
meas tran up find v(bot) at=295n
meas tran down find v(bot) at=395n
quit
.endc
.end
