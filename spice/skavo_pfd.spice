* skavo_pfd: reset flip-flop detector on falling edges, with skip flip-flop
.subckt skavo_pfd ref fb hold vctrl vctrlp park up upb dn dnb vsw vdd vss

* detector buffers, the first inverter being the tap inverter
* The tap inverters sit on the line's switched rail. Their outputs leave it, so park clamps them low
* (minimum nfets, they only hold the node against the off rail's leakage).
XMRN refi ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP refi ref vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC refi park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrefbuf refi vss vss vdd vdd refclk sky130_fd_sc_hd__buf_1
XMFN fbi fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFP fbi fb vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFC fbi park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfbbuf fbi vss vss vdd vdd fbclk sky130_fd_sc_hd__buf_1

* hold and skip
Xholdinv hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
Xskip refclk vdd holdb vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1

* up and down flip-flops
* The up flip-flop samples armed on the same edge that sets it, so the first ref edge after hold is dropped.
Xupff refclk armed resetb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1
Xdnff fbclk vdd resetb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1
* fb clock sees the same two flip-flop loads as ref
Xdummyff fbclk vss vss vss vss vdd vdd dummyq sky130_fd_sc_hd__dfrtp_1

* overlap timer
* Two starved transitions like a line stage: the NAND's pull-down is starved by vctrl and the next
* inverter's pull-up by vctrlp, with each ramp sensed by a switch threshold as in the line. The line
* locks the sum of an N and a P transition, so the timer holds a near-fixed share of that sum at every
* corner, whatever the N to P skew. A timer with the N half only ran 177 ps at fs_hot and 290 ps at
* sf_cold.
XMTP1 expire upq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2 expire dnq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1 expire upq tn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2 tn1 dnq tn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two copies of the stage's 1/1 um N starving device, repeated so each keeps the stage's geometry
XMTS1 tn2 vctrl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS2 tn2 vctrl vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P-starved half, the stage's switches and 8/1 um P starving device
* It sits on vsw with vctrlp's replica. Its output is low whenever expire is high, which it is while
* the flip-flops are held, so nothing back-feeds the switched rail in power-down.
XMEN expireb expire vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP expireb expire pe vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEPS pe vctrlp vsw vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate load that sets the overlap near 250 ps (about 15 ps per 0.5 um of pfet width)
XMELP expireload expireb vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMELN expireload expireb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inv_4 so the closing edge reaches both output gates quickly
Xsharp expireb vss vss vdd vdd open sky130_fd_sc_hd__inv_4

* flip-flop reset, after the timer has ended the pulses
Xreset open holdb vss vss vdd vdd resetb sky130_fd_sc_hd__and2_1

* outputs
* Each steering signal (up, dnb) drives its main switch signal (upb, dn), so both sides break before they
* make at turn-on and make before they break at turn-off, and the two pump currents see the same gaps.
* Each flip-flop output passes an inv_1 and an inv_4 before its output gate, as the timer's end passes
* a starved inverter and an inv_4, so the kit gates' delays fall on both edges of each pump window
* and mostly cancel. Without them the windows were 70 ps wider at ss_cold than at ff_hot.
Xupdly1 upq vss vss vdd vdd upqb sky130_fd_sc_hd__inv_1
Xupdly2 upqb vss vss vdd vdd upd sky130_fd_sc_hd__inv_4
Xupgate upd open vss vss vdd vdd upx sky130_fd_sc_hd__nand2_2
XMupn up upx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* The up window is the pulse on up, one gate after the down window (the pulse on dnb). A strong pull-up
* keeps that gate from narrowing the pulse, which a kit inverter did by about 20 ps.
XMupp up upx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.8 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18
Xupinv3 up vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
Xdndly1 dnq vss vss vdd vdd dnqb sky130_fd_sc_hd__inv_1
Xdndly2 dnqb vss vss vdd vdd dnd sky130_fd_sc_hd__inv_4
Xdngate dnd open vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_2
Xdninv2 dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
* copy of the down steering switch's gate on upx, so both output gates carry the same load
XMupload upxload upx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
