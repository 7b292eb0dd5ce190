* non-overlapping reset and select drivers
* Supplies come first: past about 100 ports ngspice renames a node that shares its name with
* a parameter (vdd), which leaves the gates unpowered.
.subckt skavo_drivers vdd vss vsw park vctrl vctrlp amp_reset sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 rst rstb short shortb
+ read1 read1b read2 read2b read3 read3b read4 read4b read5 read5b read6 read6b read7 read7b read8 read8b
+ read9 read9b read10 read10b read11 read11b read12 read12b read13 read13b read14 read14b read15 read15b read16 read16b
+ read17 read17b read18 read18b read19 read19b read20 read20b read21 read21b read22 read22b read23 read23b read24 read24b
+ read25 read25b read26 read26b read27 read27b read28 read28b read29 read29b read30 read30b read31 read31b read32 read32b

* delays
* Each delay is a ramp from an inverter with a line stage's starved devices on the held vctrl and
* vctrlp, so it runs on the current that gives the line its locked 1 ns stage at every corner, into a
* gate-capacitance load like a tap's. One ramp is either N- or P-starved and moves by up to 15%
* against the line over the corners; a pair, one of each, moves by less than 10%. The ramps sit on
* the array's switched rail, and the three nets that leave it are clamped low by park.
* vctrl must be routed to the array's edge as a quiet net, because it is held on the loop capacitor
* while the drivers switch.

* early: amp_reset after a pair of ramps, about 3 ns each way
xearly1 amp_reset early_mid vctrl vctrlp vsw vdd vss drivers_ramp capw=3.2 capl=1
xearly2 early_mid early_ramp vctrl vctrlp vsw vdd vss drivers_ramp capw=3.2 capl=1
xearlyb early_ramp early_b vsw vdd vss drivers_inv
xearly early_b early vsw vdd vss drivers_inv

* late: early after one ramp
* It is P-starved as the reset starts, so the short follows the select's fall by about 1.5 ns, and
* N-starved at the reset's end, where the select may wait longer (about 2.5 ns).
xlate1 early_b late_ramp vctrl vctrlp vsw vdd vss drivers_ramp capw=4.5 capl=1
xlateb late_ramp late_b vsw vdd vss drivers_inv
xlate late_b late vsw vdd vss drivers_inv

* short width, about 1.6 ns
xshort1 late short_ramp vctrl vctrlp vsw vdd vss drivers_ramp capw=3 capl=1
xshortend short_ramp short_end vsw vdd vss drivers_inv

* power-down clamps
XMclampearly early park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclamplate late park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclampshort short_end park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* non-overlap
* The select enable waits for early and late to fall, the short for late to rise, and the dummy for
* the short's own gate to have fallen.
xnor_sel early late vss vss vdd vdd sel_enable sky130_fd_sc_hd__nor2_1
xshort short_end late vss vss vdd vdd short_in sky130_fd_sc_hd__and2b_1
xshortb short_in vss vss vdd vdd shortb sky130_fd_sc_hd__inv_4
xshortd shortb vss vss vdd vdd short sky130_fd_sc_hd__inv_4
xdummy short short_end vss vss vdd vdd dummy_on sky130_fd_sc_hd__and2b_1
xrst early dummy_on vss vss vdd vdd rst_in sky130_fd_sc_hd__and2_1
xrstb rst_in vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4
xrstd rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_4

* select enable along the 32 channels (800 um at 0.12 fF/um)
xenbuf sel_enable vss vss vdd vdd sel_enable_buf sky130_fd_sc_hd__buf_8
cwenable sel_enable_buf vss 100f

* channels
xgate1 sel1 sel_enable_buf vss vss vdd vdd read1b sky130_fd_sc_hd__nand2_1
xout1 read1b vss vss vdd vdd read1 sky130_fd_sc_hd__inv_1
xgate2 sel2 sel_enable_buf vss vss vdd vdd read2b sky130_fd_sc_hd__nand2_1
xout2 read2b vss vss vdd vdd read2 sky130_fd_sc_hd__inv_1
xgate3 sel3 sel_enable_buf vss vss vdd vdd read3b sky130_fd_sc_hd__nand2_1
xout3 read3b vss vss vdd vdd read3 sky130_fd_sc_hd__inv_1
xgate4 sel4 sel_enable_buf vss vss vdd vdd read4b sky130_fd_sc_hd__nand2_1
xout4 read4b vss vss vdd vdd read4 sky130_fd_sc_hd__inv_1
xgate5 sel5 sel_enable_buf vss vss vdd vdd read5b sky130_fd_sc_hd__nand2_1
xout5 read5b vss vss vdd vdd read5 sky130_fd_sc_hd__inv_1
xgate6 sel6 sel_enable_buf vss vss vdd vdd read6b sky130_fd_sc_hd__nand2_1
xout6 read6b vss vss vdd vdd read6 sky130_fd_sc_hd__inv_1
xgate7 sel7 sel_enable_buf vss vss vdd vdd read7b sky130_fd_sc_hd__nand2_1
xout7 read7b vss vss vdd vdd read7 sky130_fd_sc_hd__inv_1
xgate8 sel8 sel_enable_buf vss vss vdd vdd read8b sky130_fd_sc_hd__nand2_1
xout8 read8b vss vss vdd vdd read8 sky130_fd_sc_hd__inv_1
xgate9 sel9 sel_enable_buf vss vss vdd vdd read9b sky130_fd_sc_hd__nand2_1
xout9 read9b vss vss vdd vdd read9 sky130_fd_sc_hd__inv_1
xgate10 sel10 sel_enable_buf vss vss vdd vdd read10b sky130_fd_sc_hd__nand2_1
xout10 read10b vss vss vdd vdd read10 sky130_fd_sc_hd__inv_1
xgate11 sel11 sel_enable_buf vss vss vdd vdd read11b sky130_fd_sc_hd__nand2_1
xout11 read11b vss vss vdd vdd read11 sky130_fd_sc_hd__inv_1
xgate12 sel12 sel_enable_buf vss vss vdd vdd read12b sky130_fd_sc_hd__nand2_1
xout12 read12b vss vss vdd vdd read12 sky130_fd_sc_hd__inv_1
xgate13 sel13 sel_enable_buf vss vss vdd vdd read13b sky130_fd_sc_hd__nand2_1
xout13 read13b vss vss vdd vdd read13 sky130_fd_sc_hd__inv_1
xgate14 sel14 sel_enable_buf vss vss vdd vdd read14b sky130_fd_sc_hd__nand2_1
xout14 read14b vss vss vdd vdd read14 sky130_fd_sc_hd__inv_1
xgate15 sel15 sel_enable_buf vss vss vdd vdd read15b sky130_fd_sc_hd__nand2_1
xout15 read15b vss vss vdd vdd read15 sky130_fd_sc_hd__inv_1
xgate16 sel16 sel_enable_buf vss vss vdd vdd read16b sky130_fd_sc_hd__nand2_1
xout16 read16b vss vss vdd vdd read16 sky130_fd_sc_hd__inv_1
xgate17 sel17 sel_enable_buf vss vss vdd vdd read17b sky130_fd_sc_hd__nand2_1
xout17 read17b vss vss vdd vdd read17 sky130_fd_sc_hd__inv_1
xgate18 sel18 sel_enable_buf vss vss vdd vdd read18b sky130_fd_sc_hd__nand2_1
xout18 read18b vss vss vdd vdd read18 sky130_fd_sc_hd__inv_1
xgate19 sel19 sel_enable_buf vss vss vdd vdd read19b sky130_fd_sc_hd__nand2_1
xout19 read19b vss vss vdd vdd read19 sky130_fd_sc_hd__inv_1
xgate20 sel20 sel_enable_buf vss vss vdd vdd read20b sky130_fd_sc_hd__nand2_1
xout20 read20b vss vss vdd vdd read20 sky130_fd_sc_hd__inv_1
xgate21 sel21 sel_enable_buf vss vss vdd vdd read21b sky130_fd_sc_hd__nand2_1
xout21 read21b vss vss vdd vdd read21 sky130_fd_sc_hd__inv_1
xgate22 sel22 sel_enable_buf vss vss vdd vdd read22b sky130_fd_sc_hd__nand2_1
xout22 read22b vss vss vdd vdd read22 sky130_fd_sc_hd__inv_1
xgate23 sel23 sel_enable_buf vss vss vdd vdd read23b sky130_fd_sc_hd__nand2_1
xout23 read23b vss vss vdd vdd read23 sky130_fd_sc_hd__inv_1
xgate24 sel24 sel_enable_buf vss vss vdd vdd read24b sky130_fd_sc_hd__nand2_1
xout24 read24b vss vss vdd vdd read24 sky130_fd_sc_hd__inv_1
xgate25 sel25 sel_enable_buf vss vss vdd vdd read25b sky130_fd_sc_hd__nand2_1
xout25 read25b vss vss vdd vdd read25 sky130_fd_sc_hd__inv_1
xgate26 sel26 sel_enable_buf vss vss vdd vdd read26b sky130_fd_sc_hd__nand2_1
xout26 read26b vss vss vdd vdd read26 sky130_fd_sc_hd__inv_1
xgate27 sel27 sel_enable_buf vss vss vdd vdd read27b sky130_fd_sc_hd__nand2_1
xout27 read27b vss vss vdd vdd read27 sky130_fd_sc_hd__inv_1
xgate28 sel28 sel_enable_buf vss vss vdd vdd read28b sky130_fd_sc_hd__nand2_1
xout28 read28b vss vss vdd vdd read28 sky130_fd_sc_hd__inv_1
xgate29 sel29 sel_enable_buf vss vss vdd vdd read29b sky130_fd_sc_hd__nand2_1
xout29 read29b vss vss vdd vdd read29 sky130_fd_sc_hd__inv_1
xgate30 sel30 sel_enable_buf vss vss vdd vdd read30b sky130_fd_sc_hd__nand2_1
xout30 read30b vss vss vdd vdd read30 sky130_fd_sc_hd__inv_1
xgate31 sel31 sel_enable_buf vss vss vdd vdd read31b sky130_fd_sc_hd__nand2_1
xout31 read31b vss vss vdd vdd read31 sky130_fd_sc_hd__inv_1
xgate32 sel32 sel_enable_buf vss vss vdd vdd read32b sky130_fd_sc_hd__nand2_1
xout32 read32b vss vss vdd vdd read32 sky130_fd_sc_hd__inv_1
.ends

* ramp: the line stage's inverter with its starved devices, and gate capacitance as load
.subckt drivers_ramp in out vctrl vctrlp vsw vdd vss capw=1 capl=1
XMsp sp vctrlp vsw vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp out in sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn out in sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn sn vctrl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcn vss out vss vss sky130_fd_pr__nfet_01v8 L={capl} W={capw} nf=1 ad={0.29*capw} as={0.29*capw} pd={2*capw+0.58} ps={2*capw+0.58}
XMcp vsw out vsw vdd sky130_fd_pr__pfet_01v8 L={capl} W={capw} nf=1 ad={0.29*capw} as={0.29*capw} pd={2*capw+0.58} ps={2*capw+0.58}
.ends

* inverter of a tap load's size
.subckt drivers_inv in out vsw vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp out in vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
