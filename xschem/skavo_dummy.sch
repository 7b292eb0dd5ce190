v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -1000 0 0 {name=p1 lab=rst}
C {devices/ipin.sym} -600 -960 0 0 {name=p2 lab=rstb}
C {devices/ipin.sym} -600 -920 0 0 {name=p3 lab=short}
C {devices/ipin.sym} -600 -880 0 0 {name=p4 lab=shortb}
C {devices/ipin.sym} -600 -840 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -600 -800 0 0 {name=p6 lab=xp}
C {devices/iopin.sym} -600 -760 0 0 {name=p7 lab=xn}
C {devices/iopin.sym} -600 -720 0 0 {name=p8 lab=op}
C {devices/iopin.sym} -600 -680 0 0 {name=p9 lab=on}
C {devices/iopin.sym} -600 -640 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -600 0 0 {name=p11 lab=vss}
T {port order: rst rstb short shortb vcm xp xn op on vdd vss} -600 -1100 0 0 0.3 0.3 {}
T {output short} -200 -750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=MSN L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=op}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=short}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {about 0.15 kohm, the 1.5 pF loads equalize within a 0.6 ns pulse} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MSP L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l5 lab=on}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=shortb}
C {lab_pin.sym} 420 -630 0 0 {name=l7 lab=op}
C {lab_pin.sym} 420 -600 0 0 {name=l8 lab=vdd}
T {plate ties} -200 -350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MTPT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l17 lab=ptop}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 20 -170 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 20 -200 0 0 {name=l20 lab=vss}
T {plates rest at vcm between resets, so the dummy holds no charge} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MTPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 lab=pbot}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 420 -170 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 420 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MTNT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=ntop}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MTNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l29 lab=nbot}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1220 -170 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1220 -200 0 0 {name=l32 lab=vss}
T {storage} -200 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CP model=cap_mim_m3_1 W=9.79 L=9.79 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=pbot}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=ptop}
T {200 fF, twice a cell, doubles the feedback factor in reset so the bus settles within the dummy phase} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CN model=cap_mim_m3_1 W=9.79 L=9.79 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l35 lab=nbot}
C {lab_pin.sym} 400 830 0 0 {name=l36 lab=ntop}
T {read switches} -200 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MRNP L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l37 lab=op}
C {lab_pin.sym} -20 1200 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 20 1230 0 0 {name=l39 lab=ptop}
C {lab_pin.sym} 20 1200 0 0 {name=l40 lab=vss}
T {copies of the cell read switches} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MRPP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l41 lab=ptop}
C {lab_pin.sym} -20 1500 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 20 1470 0 0 {name=l43 lab=op}
C {lab_pin.sym} 20 1500 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MRNN L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l45 lab=on}
C {lab_pin.sym} 380 1200 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 420 1230 0 0 {name=l47 lab=ntop}
C {lab_pin.sym} 420 1200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MRPN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l49 lab=ntop}
C {lab_pin.sym} 380 1500 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 420 1470 0 0 {name=l51 lab=on}
C {lab_pin.sym} 420 1500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MXNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 780 1200 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 820 1230 0 0 {name=l55 lab=pbot}
C {lab_pin.sym} 820 1200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MXPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l57 lab=pbot}
C {lab_pin.sym} 780 1500 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 820 1470 0 0 {name=l59 lab=xp}
C {lab_pin.sym} 820 1500 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MXNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1220 1230 0 0 {name=l63 lab=nbot}
C {lab_pin.sym} 1220 1200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MXPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l65 lab=nbot}
C {lab_pin.sym} 1180 1500 0 0 {name=l66 lab=rstb}
C {lab_pin.sym} 1220 1470 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 1220 1500 0 0 {name=l68 lab=vdd}
T {wire estimates} -200 1750 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1900 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1870 0 0 {name=l69 lab=ptop}
C {lab_pin.sym} 0 1930 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 400 1900 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1870 0 0 {name=l71 lab=ntop}
C {lab_pin.sym} 400 1930 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 800 1900 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 1870 0 0 {name=l73 lab=pbot}
C {lab_pin.sym} 800 1930 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1200 1900 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1870 0 0 {name=l75 lab=nbot}
C {lab_pin.sym} 1200 1930 0 0 {name=l76 lab=vss}
