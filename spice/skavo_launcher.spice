* skavo_launcher: one write pulse per clk_ref rising edge while run is high
.subckt skavo_launcher clk_ref run park vctrl vctrlp out vsw vdd vss

* run retimed on the falling clk_ref edge
* Held in reset by park, so the first launch after release waits for the switched rail.
Xparkinv park vss vss vdd vdd parkb sky130_fd_sc_hd__inv_1
Xclkinv clk_ref vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
Xretime clkb run parkb vss vss vdd vdd runq sky130_fd_sc_hd__dfrtp_1

* fire on the rising edge, cleared by the end of the replica delay or by park
Xfire clk_ref runq endb vss vss vdd vdd fire sky130_fd_sc_hd__dfrtp_1
Xs1 fire d1 vctrl vctrlp vsw vdd vss skavo_stage
Xs2 d1 d2 vctrl vctrlp vsw vdd vss skavo_stage
Xs3 d2 d3 vctrl vctrlp vsw vdd vss skavo_stage
* d3 leaves the switched rail here; park holds endb low whatever d3 floats to
Xend d3 park vss vss vdd vdd endb sky130_fd_sc_hd__nor2_1
* the gate drives stage 0, so it sits on the switched rail (n-well on vdd)
Xgate fire endb vss vss vdd vsw out sky130_fd_sc_hd__and2_2

* replica stages carry the line's tap load, so three of them make 3 ns at lock
XMN1a x1a d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1a x1a d1 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1b x1b d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1b x1b d1 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2a x2a d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2a x2a d2 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2b x2b d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2b x2b d2 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3a x3a d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3a x3a d3 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3b x3b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3b x3b d3 vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimates
C1 d1 vss 5f
C2 d2 vss 5f
C3 d3 vss 5f
.ends
