* skavo_line: launch stage, 32 tapped stages, and two dummy stages that write the two dummy cells
.subckt skavo_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 vctrl vctrlp vsw vdd vss

* stages
Xs0 in tap0 vctrl vctrlp vsw vdd vss skavo_stage
Xs1 tap0 tap1 vctrl vctrlp vsw vdd vss skavo_stage
Xs2 tap1 tap2 vctrl vctrlp vsw vdd vss skavo_stage
Xs3 tap2 tap3 vctrl vctrlp vsw vdd vss skavo_stage
Xs4 tap3 tap4 vctrl vctrlp vsw vdd vss skavo_stage
Xs5 tap4 tap5 vctrl vctrlp vsw vdd vss skavo_stage
Xs6 tap5 tap6 vctrl vctrlp vsw vdd vss skavo_stage
Xs7 tap6 tap7 vctrl vctrlp vsw vdd vss skavo_stage
Xs8 tap7 tap8 vctrl vctrlp vsw vdd vss skavo_stage
Xs9 tap8 tap9 vctrl vctrlp vsw vdd vss skavo_stage
Xs10 tap9 tap10 vctrl vctrlp vsw vdd vss skavo_stage
Xs11 tap10 tap11 vctrl vctrlp vsw vdd vss skavo_stage
Xs12 tap11 tap12 vctrl vctrlp vsw vdd vss skavo_stage
Xs13 tap12 tap13 vctrl vctrlp vsw vdd vss skavo_stage
Xs14 tap13 tap14 vctrl vctrlp vsw vdd vss skavo_stage
Xs15 tap14 tap15 vctrl vctrlp vsw vdd vss skavo_stage
Xs16 tap15 tap16 vctrl vctrlp vsw vdd vss skavo_stage
Xs17 tap16 tap17 vctrl vctrlp vsw vdd vss skavo_stage
Xs18 tap17 tap18 vctrl vctrlp vsw vdd vss skavo_stage
Xs19 tap18 tap19 vctrl vctrlp vsw vdd vss skavo_stage
Xs20 tap19 tap20 vctrl vctrlp vsw vdd vss skavo_stage
Xs21 tap20 tap21 vctrl vctrlp vsw vdd vss skavo_stage
Xs22 tap21 tap22 vctrl vctrlp vsw vdd vss skavo_stage
Xs23 tap22 tap23 vctrl vctrlp vsw vdd vss skavo_stage
Xs24 tap23 tap24 vctrl vctrlp vsw vdd vss skavo_stage
Xs25 tap24 tap25 vctrl vctrlp vsw vdd vss skavo_stage
Xs26 tap25 tap26 vctrl vctrlp vsw vdd vss skavo_stage
Xs27 tap26 tap27 vctrl vctrlp vsw vdd vss skavo_stage
Xs28 tap27 tap28 vctrl vctrlp vsw vdd vss skavo_stage
Xs29 tap28 tap29 vctrl vctrlp vsw vdd vss skavo_stage
Xs30 tap29 tap30 vctrl vctrlp vsw vdd vss skavo_stage
Xs31 tap30 tap31 vctrl vctrlp vsw vdd vss skavo_stage
Xs32 tap31 tap32 vctrl vctrlp vsw vdd vss skavo_stage

* The dummy stage and one more write two dummy cells, so cells 31 and 32 see their neighbours' write
* starts on the input lines as every other cell does.
Xs33 tap32 tap33 vctrl vctrlp vsw vdd vss skavo_stage
Xs34 tap33 tap34 vctrl vctrlp vsw vdd vss skavo_stage

* dummy write-driver input on tap 0, dummy detector input on taps 1 to 31, all on the switched rail
XMwd0n wd0_y tap0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwd0p wd0_y tap0 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet1n det1_y tap1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet1p det1_y tap1 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet2n det2_y tap2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet2p det2_y tap2 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet3n det3_y tap3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet3p det3_y tap3 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet4n det4_y tap4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet4p det4_y tap4 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet5n det5_y tap5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet5p det5_y tap5 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet6n det6_y tap6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet6p det6_y tap6 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet7n det7_y tap7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet7p det7_y tap7 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet8n det8_y tap8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet8p det8_y tap8 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet9n det9_y tap9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet9p det9_y tap9 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet10n det10_y tap10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet10p det10_y tap10 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet11n det11_y tap11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet11p det11_y tap11 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet12n det12_y tap12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet12p det12_y tap12 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet13n det13_y tap13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet13p det13_y tap13 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet14n det14_y tap14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet14p det14_y tap14 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet15n det15_y tap15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet15p det15_y tap15 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet16n det16_y tap16 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet16p det16_y tap16 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet17n det17_y tap17 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet17p det17_y tap17 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet18n det18_y tap18 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet18p det18_y tap18 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet19n det19_y tap19 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet19p det19_y tap19 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet20n det20_y tap20 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet20p det20_y tap20 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet21n det21_y tap21 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet21p det21_y tap21 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet22n det22_y tap22 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet22p det22_y tap22 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet23n det23_y tap23 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet23p det23_y tap23 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet24n det24_y tap24 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet24p det24_y tap24 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet25n det25_y tap25 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet25p det25_y tap25 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet26n det26_y tap26 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet26p det26_y tap26 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet27n det27_y tap27 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet27p det27_y tap27 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet28n det28_y tap28 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet28p det28_y tap28 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet29n det29_y tap29 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet29p det29_y tap29 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet30n det30_y tap30 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet30p det30_y tap30 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet31n det31_y tap31 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet31p det31_y tap31 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taps 33 and 34 carry the same detector dummy as taps 1 to 31; tap 34 has no next stage
XMdet33n det33_y tap33 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet33p det33_y tap33 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdet34n det34_y tap34 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdet34p det34_y tap34 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cw0 tap0 vss 5f
Cw1 tap1 vss 5f
Cw2 tap2 vss 5f
Cw3 tap3 vss 5f
Cw4 tap4 vss 5f
Cw5 tap5 vss 5f
Cw6 tap6 vss 5f
Cw7 tap7 vss 5f
Cw8 tap8 vss 5f
Cw9 tap9 vss 5f
Cw10 tap10 vss 5f
Cw11 tap11 vss 5f
Cw12 tap12 vss 5f
Cw13 tap13 vss 5f
Cw14 tap14 vss 5f
Cw15 tap15 vss 5f
Cw16 tap16 vss 5f
Cw17 tap17 vss 5f
Cw18 tap18 vss 5f
Cw19 tap19 vss 5f
Cw20 tap20 vss 5f
Cw21 tap21 vss 5f
Cw22 tap22 vss 5f
Cw23 tap23 vss 5f
Cw24 tap24 vss 5f
Cw25 tap25 vss 5f
Cw26 tap26 vss 5f
Cw27 tap27 vss 5f
Cw28 tap28 vss 5f
Cw29 tap29 vss 5f
Cw30 tap30 vss 5f
Cw31 tap31 vss 5f
Cw32 tap32 vss 5f
Cw33 tap33 vss 5f
Cw34 tap34 vss 5f
.ends
