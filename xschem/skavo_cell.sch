v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -1000 0 0 {name=p1 lab=wr}
C {devices/ipin.sym} -600 -960 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -600 -920 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -600 -880 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -600 -840 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -600 -800 0 0 {name=p6 lab=selb}
C {devices/iopin.sym} -600 -760 0 0 {name=p7 lab=xp}
C {devices/iopin.sym} -600 -720 0 0 {name=p8 lab=xn}
C {devices/iopin.sym} -600 -680 0 0 {name=p9 lab=op}
C {devices/iopin.sym} -600 -640 0 0 {name=p10 lab=on}
C {devices/ipin.sym} -600 -620 0 0 {name=p13 lab=park}
C {devices/iopin.sym} -600 -610 0 0 {name=p14 lab=vsw}
C {devices/iopin.sym} -600 -600 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p12 lab=vss}
T {write driver} -200 -1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l1 lab=wrb}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=wr}
C {lab_pin.sym} 20 -730 0 0 {name=l3 lab=vsw}
C {lab_pin.sym} 20 -700 0 0 {name=l4 lab=vdd}
T {tap inverter, fixed by the line's tap load} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=wrb}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=wr}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 380 -700 0 0 {name=l10 lab=wrb}
C {lab_pin.sym} 420 -730 0 0 {name=l11 lab=vsw}
C {lab_pin.sym} 420 -700 0 0 {name=l12 lab=vdd}
T {drives both bottom-plate switches} 440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=wrb}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -670 0 0 {name=l17 lab=tgp}
C {lab_pin.sym} 780 -700 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 820 -730 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -700 0 0 {name=l20 lab=vdd}
T {bp to tgp to tgn in series, so the gates open after bp falls} 840 -760 0 0 0.2 0.2 {}
T {On vdd: in power-down bp is clamped low, so tgp is held high and every write pfet stays off.} 840 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=tgp}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 820 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MP4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 0 {name=l25 lab=tgn}
C {lab_pin.sym} 1180 -700 0 0 {name=l26 lab=tgp}
C {lab_pin.sym} 1220 -730 0 0 {name=l27 lab=vsw}
C {lab_pin.sym} 1220 -700 0 0 {name=l28 lab=vdd}
T {about 70 fF of lvt gate on tgn} 1240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MN4 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l29 lab=tgn}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=tgp}
C {lab_pin.sym} 1220 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l32 lab=vss}
T {hold tie} 1600 -1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MPT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -770 0 0 {name=l33 lab=tie1}
C {lab_pin.sym} 1580 -800 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 1620 -830 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 -800 0 0 {name=l36 lab=vdd}
T {tie = NOR(bp, tgn, sel), high only while the cell neither writes nor is read} 1640 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MPT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -470 0 0 {name=l37 lab=tie2}
C {lab_pin.sym} 1580 -500 0 0 {name=l38 lab=tgn}
C {lab_pin.sym} 1620 -530 0 0 {name=l39 lab=tie1}
C {lab_pin.sym} 1620 -500 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l41 lab=tie}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 1620 -230 0 0 {name=l43 lab=tie2}
C {lab_pin.sym} 1620 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -800 0 0 {name=MNT1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 0 {name=l45 lab=tie}
C {lab_pin.sym} 1980 -800 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 2020 -770 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 -800 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=MNT2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l49 lab=tie}
C {lab_pin.sym} 1980 -500 0 0 {name=l50 lab=tgn}
C {lab_pin.sym} 2020 -470 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MNT3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l53 lab=tie}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=sel}
C {lab_pin.sym} 2020 -170 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -800 0 0 {name=MTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l57 lab=ptop}
C {lab_pin.sym} 2380 -800 0 0 {name=l58 lab=tie}
C {lab_pin.sym} 2420 -770 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 2420 -800 0 0 {name=l60 lab=vss}
T {holds the input plates at vcm after the gates open. Floating, their own injection pulled them below ground} 2440 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=MTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l61 lab=ntop}
C {lab_pin.sym} 2380 -500 0 0 {name=l62 lab=tie}
C {lab_pin.sym} 2420 -470 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 2420 -500 0 0 {name=l64 lab=vss}
T {write switches} -200 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MBP L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l65 lab=pbot}
C {lab_pin.sym} -20 100 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 20 130 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 20 100 0 0 {name=l68 lab=vss}
T {0.3 kohm at 0.6 V, ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MBN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l69 lab=nbot}
C {lab_pin.sym} 380 100 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 420 130 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 420 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MWNP L=0.35 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 780 100 0 0 {name=l74 lab=tgn}
C {lab_pin.sym} 820 130 0 0 {name=l75 lab=ptop}
C {lab_pin.sym} 820 100 0 0 {name=l76 lab=vss}
T {1.5 kohm at 0.85 V, ss_cold. L=0.35 sits at the low-threshold end of the reverse short-channel hump} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MWPP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l77 lab=ptop}
C {lab_pin.sym} 780 400 0 0 {name=l78 lab=tgp}
C {lab_pin.sym} 820 370 0 0 {name=l79 lab=inp}
C {lab_pin.sym} 820 400 0 0 {name=l80 lab=vdd}
T {helps the top of the range at fast corners, off near 0.85 V at ss_cold} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MWNN L=0.35 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l81 lab=inn}
C {lab_pin.sym} 1180 100 0 0 {name=l82 lab=tgn}
C {lab_pin.sym} 1220 130 0 0 {name=l83 lab=ntop}
C {lab_pin.sym} 1220 100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MWPN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l85 lab=ntop}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=tgp}
C {lab_pin.sym} 1220 370 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=vdd}
T {storage} -200 650 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l89 lab=pbot}
C {lab_pin.sym} 0 830 0 0 {name=l90 lab=ptop}
T {100 fF, c1 is the metal3 plate with the larger substrate parasitic, so it takes the driven input side} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l91 lab=nbot}
C {lab_pin.sym} 400 830 0 0 {name=l92 lab=ntop}
T {read switches} -200 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MRNP L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=op}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=sel}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=ptop}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
T {plates swing 0.35 to 0.85 V, lvt for the top end} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MRPP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l97 lab=ptop}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=selb}
C {lab_pin.sym} 20 1470 0 0 {name=l99 lab=op}
C {lab_pin.sym} 20 1500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MRNN L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=on}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=sel}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=ntop}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MRPN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l105 lab=ntop}
C {lab_pin.sym} 380 1500 0 0 {name=l106 lab=selb}
C {lab_pin.sym} 420 1470 0 0 {name=l107 lab=on}
C {lab_pin.sym} 420 1500 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MXNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l109 lab=xp}
C {lab_pin.sym} 780 1200 0 0 {name=l110 lab=sel}
C {lab_pin.sym} 820 1230 0 0 {name=l111 lab=pbot}
C {lab_pin.sym} 820 1200 0 0 {name=l112 lab=vss}
T {small, every cell's junction loads the amplifier input} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MXPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l113 lab=pbot}
C {lab_pin.sym} 780 1500 0 0 {name=l114 lab=selb}
C {lab_pin.sym} 820 1470 0 0 {name=l115 lab=xp}
C {lab_pin.sym} 820 1500 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MXNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l117 lab=xn}
C {lab_pin.sym} 1180 1200 0 0 {name=l118 lab=sel}
C {lab_pin.sym} 1220 1230 0 0 {name=l119 lab=nbot}
C {lab_pin.sym} 1220 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MXPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l121 lab=nbot}
C {lab_pin.sym} 1180 1500 0 0 {name=l122 lab=selb}
C {lab_pin.sym} 1220 1470 0 0 {name=l123 lab=xn}
C {lab_pin.sym} 1220 1500 0 0 {name=l124 lab=vdd}
T {wire estimates} -200 1750 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1900 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1870 0 0 {name=l125 lab=bp}
C {lab_pin.sym} 0 1930 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 400 1900 0 0 {name=CW2 m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1870 0 0 {name=l127 lab=tgn}
C {lab_pin.sym} 400 1930 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 800 1900 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 1870 0 0 {name=l129 lab=tgp}
C {lab_pin.sym} 800 1930 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1200 1900 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1870 0 0 {name=l131 lab=ptop}
C {lab_pin.sym} 1200 1930 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 1600 1900 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 1870 0 0 {name=l133 lab=ntop}
C {lab_pin.sym} 1600 1930 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 2000 1900 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 1870 0 0 {name=l135 lab=pbot}
C {lab_pin.sym} 2000 1930 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 2400 1900 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 1870 0 0 {name=l137 lab=nbot}
C {lab_pin.sym} 2400 1930 0 0 {name=l138 lab=vss}
T {power-down clamps} 2800 -1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -800 0 0 {name=MCBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 0 {name=lc0a lab=bp}
C {lab_pin.sym} 2780 -800 0 0 {name=lc0b lab=park}
C {lab_pin.sym} 2820 -770 0 0 {name=lc0c lab=vss}
C {lab_pin.sym} 2820 -800 0 0 {name=lc0d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MCTGN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=lc2a lab=tgn}
C {lab_pin.sym} 2780 -200 0 0 {name=lc2b lab=park}
C {lab_pin.sym} 2820 -170 0 0 {name=lc2c lab=vss}
C {lab_pin.sym} 2820 -200 0 0 {name=lc2d lab=vss}
T {Minimum size: each only holds its node against the off rail's leakage.} 2840 -860 0 0 0.2 0.2 {}
T {Clamped low, never high: a high clamp feeds vsw back through the driver's pfet.} 2840 -830 0 0 0.2 0.2 {}
T {write driver on vsw, n-wells on vdd} -200 -1090 0 0 0.2 0.2 {}
