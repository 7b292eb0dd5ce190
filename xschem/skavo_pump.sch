v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=upb}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {pd inverter} 140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=pdb}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {pd inverter} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M3 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=upsrc}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {enable, off in power-down; wide, as a few mV here would degenerate the L=2 source} 740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l13 lab=upsrc}
C {lab_pin.sym} 1080 100 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1120 130 0 0 {name=l15 lab=upmid}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=vdd}
T {10 uA from vbp, L=2 as the bias diode; the diode's own width, because 5% more left the up side's switching charge 41 ps of static error at ff_hot} 1040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l17 lab=upmid}
C {lab_pin.sym} 1380 100 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 1420 130 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd}
T {up switch, small: channel charge sets the static error} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=upmid}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=up}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=vdump}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdd}
T {steers the up current to vdump while off, so upmid stays near vctrl} 1640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 220 430 0 0 {name=l27 lab=dnmid}
C {lab_pin.sym} 220 400 0 0 {name=l28 lab=vss}
T {down switch, small for the same reason} 140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=vdump}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=dnb}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=dnmid}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=vss}
T {steers the down current to vdump while off} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=dnmid}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=dnsrc}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
T {1 x 10 uA from vbn, L=2 as the bias diode} 740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M10 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l37 lab=dnsrc}
C {lab_pin.sym} 1080 400 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 1120 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l40 lab=vss}
T {enable, off in power-down; wide for the same reason} 1040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 400 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 1420 430 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 1420 400 0 0 {name=l44 lab=vdd}
T {parks vctrl at vdd (fast end) in power-down; hvt, as the standard pfet leaks 11.8 nA into vctrl at ff_hot, 38 ps of static error} 1340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 1700 430 0 0 {name=l46 lab=vss}
T {loop capacitor, about 1.9 pF: g near 0.5 to 0.7 at lock with 10 uA} 1640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l47 lab=fa}
C {lab_pin.sym} 180 700 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 220 730 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 220 700 0 0 {name=l50 lab=vss}
T {follower input, lvt for headroom at low vctrl} 140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l51 lab=vdump}
C {lab_pin.sym} 480 700 0 0 {name=l52 lab=vdump}
C {lab_pin.sym} 520 730 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 520 700 0 0 {name=l54 lab=vss}
T {follower input} 440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M14 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l56 lab=fa}
C {lab_pin.sym} 820 730 0 0 {name=l57 lab=fa}
C {lab_pin.sym} 820 700 0 0 {name=l58 lab=vdd}
T {mirror load, wide so the input pair keeps its drain above the tail at 1.62 V} 740 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=M15 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l60 lab=fa}
C {lab_pin.sym} 1120 730 0 0 {name=l61 lab=vdump}
C {lab_pin.sym} 1120 700 0 0 {name=l62 lab=vdd}
T {mirror load} 1040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M16 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1380 700 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 1420 730 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l66 lab=vss}
T {20 uA tail from vbn, more than one pump current} 1340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l67 lab=vdump}
C {lab_pin.sym} 1700 730 0 0 {name=l68 lab=vss}
T {holds vdump while only one side is switched in} 1640 760 0 0 0.2 0.2 {}
