* two-stage toy with a common-mode feedback net
.subckt toy inp inn out vdd vss
XN1 a inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=2
XN2 b inn tail vss sky130_fd_pr__nfet_01v8 L=1
+ W=2
XP1 a fb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
XP2 b fb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
XP3 fb fb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4
XC1 out b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
