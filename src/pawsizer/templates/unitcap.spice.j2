{% from "macros.j2" import header %}{{ header("unitcap", source) }}
.subckt unitcap top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W={{ '%g' % unit.w_um }} L={{ '%g' % unit.l_um }} m=1
.ends unitcap
