* skavo_pfd: reset flip-flop detector on falling edges, with skip flip-flop
.subckt skavo_pfd ref fb hold park up upb dn dnb vsw vdd vss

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

* AND reset
* No delay cell: the nand, the and2 and the flip-flops' own reset path give about 270 ps of overlap at tt
* and 440 ps at ss_cold.
Xboth upq dnq vss vss vdd vdd bothb sky130_fd_sc_hd__nand2_1
Xreset bothb holdb vss vss vdd vdd resetb sky130_fd_sc_hd__and2_1

* outputs
* Each steering signal (up, dnb) drives its main switch signal (upb, dn), so both sides break before they
* make at turn-on and make before they break at turn-off, and the two pump currents see the same gaps.
Xupinv1 upq vss vss vdd vdd upx sky130_fd_sc_hd__inv_1
Xupinv2 upx vss vss vdd vdd up sky130_fd_sc_hd__inv_1
Xupinv3 up vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
Xdninv1 dnq vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
Xdninv2 dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
.ends
