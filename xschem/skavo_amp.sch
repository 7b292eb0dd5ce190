v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=xp}
C {ipin.sym} -400 200 0 0 {name=p2 lab=xn}
C {opin.sym} -400 300 0 0 {name=p3 lab=op}
C {opin.sym} -400 400 0 0 {name=p4 lab=on}
C {ipin.sym} -400 500 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 600 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 700 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 800 0 0 {name=p8 lab=pd}
C {iopin.sym} -400 900 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 1000 0 0 {name=p10 lab=vss}
C {ipin.sym} -400 1100 0 0 {name=p11 lab=eq}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPINV L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} 180 400 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 370 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l4 lab=vdd}
T {pd inverter} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MNINV L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 680 400 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 720 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l8 lab=vss}
T {pd inverter} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MCLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l9 lab=vbl}
C {lab_pin.sym} 1180 400 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 1220 370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l12 lab=vdd}
T {clamp vbl off in pd} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MCL1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l13 lab=o1a}
C {lab_pin.sym} 1680 400 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 1720 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l16 lab=vss}
T {clamp second-stage gate in pd} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MCL2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l17 lab=o1b}
C {lab_pin.sym} 2180 400 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 2220 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l20 lab=vss}
T {clamp second-stage gate in pd} 2240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MCL3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l21 lab=cm1}
C {lab_pin.sym} 2680 400 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 2720 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2720 400 0 0 {name=l24 lab=vss}
T {clamp cmfb1 gate in pd} 2740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MCL4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l25 lab=cm2}
C {lab_pin.sym} 3180 400 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 3220 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l28 lab=vss}
T {clamp cmfb2 gate in pd} 3240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 400 0 0 {name=MCL5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 430 0 0 {name=l29 lab=cm2p}
C {lab_pin.sym} 3680 400 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 3720 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 3720 400 0 0 {name=l32 lab=vdd}
T {clamp cmfb2 source gate in pd} 3740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MEQ L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l33 lab=o1a}
C {lab_pin.sym} 180 800 0 0 {name=l34 lab=eq}
C {lab_pin.sym} 220 830 0 0 {name=l35 lab=o1b}
C {lab_pin.sym} 220 800 0 0 {name=l36 lab=vss}
T {clears the Miller memory during the output short; 8 um so that the drivers' 1.6 ns short does it at ss_cold} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MBN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l37 lab=vbl}
C {lab_pin.sym} 680 800 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 720 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l40 lab=vss}
T {10 uA from vbn} 740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MBP L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l41 lab=vbl}
C {lab_pin.sym} 1180 800 0 0 {name=l42 lab=vbl}
C {lab_pin.sym} 1220 770 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l44 lab=vdd}
T {4x wider than vbp diode: quarter density, tail Vdsat about 0.1 V} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MT L=2 W=180 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1680 800 0 0 {name=l46 lab=vbl}
C {lab_pin.sym} 1720 770 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 800 0 0 {name=l48 lab=vdd}
T {40 uA tail, 10% over ratio for its lower Vsd} 1740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=MP1 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l49 lab=o1a}
C {lab_pin.sym} 2180 800 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 2220 770 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 2220 800 0 0 {name=l52 lab=vdd}
T {160 um2 for 1.2 mV sigma, wide for gm} 2240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=MP2 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 830 0 0 {name=l53 lab=o1b}
C {lab_pin.sym} 2680 800 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 2720 770 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 2720 800 0 0 {name=l56 lab=vdd}
T {160 um2 for 1.2 mV sigma, wide for gm} 2740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l57 lab=o1a}
C {lab_pin.sym} 3180 800 0 0 {name=l58 lab=cm1}
C {lab_pin.sym} 3220 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3220 800 0 0 {name=l60 lab=vss}
T {20 uA load, all of it under cmfb1} 3240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 800 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 770 0 0 {name=l61 lab=o1b}
C {lab_pin.sym} 3680 800 0 0 {name=l62 lab=cm1}
C {lab_pin.sym} 3720 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3720 800 0 0 {name=l64 lab=vss}
T {20 uA load, all of it under cmfb1} 3740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MRT L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l65 lab=ref1}
C {lab_pin.sym} 180 1200 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 220 1170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=vdd}
T {5 uA replica current, same bias as M7} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=MRN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l69 lab=ref1}
C {lab_pin.sym} 680 1200 0 0 {name=l70 lab=ref1}
C {lab_pin.sym} 720 1230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 720 1200 0 0 {name=l72 lab=vss}
T {one finger of M5, at 5 uA} 740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MT1A L=2 W=44 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l73 lab=t1a}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=vbl}
C {lab_pin.sym} 1220 1170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l76 lab=vdd}
T {10 uA sense tail, 10% over ratio for its lower Vsd} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=MT1B L=2 W=44 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 0 {name=l77 lab=t1b}
C {lab_pin.sym} 1680 1200 0 0 {name=l78 lab=vbl}
C {lab_pin.sym} 1720 1170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1720 1200 0 0 {name=l80 lab=vdd}
T {10 uA sense tail, 10% over ratio for its lower Vsd} 1740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1200 0 0 {name=MS1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1230 0 0 {name=l81 lab=dm1}
C {lab_pin.sym} 2180 1200 0 0 {name=l82 lab=o1a}
C {lab_pin.sym} 2220 1170 0 0 {name=l83 lab=t1a}
C {lab_pin.sym} 2220 1200 0 0 {name=l84 lab=vdd}
T {small, its gate loads the second-stage input} 2240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1200 0 0 {name=MS2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1230 0 0 {name=l85 lab=cm1}
C {lab_pin.sym} 2680 1200 0 0 {name=l86 lab=ref1}
C {lab_pin.sym} 2720 1170 0 0 {name=l87 lab=t1a}
C {lab_pin.sym} 2720 1200 0 0 {name=l88 lab=vdd}
T {sense} 2740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1200 0 0 {name=MS3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 0 {name=l89 lab=dm1}
C {lab_pin.sym} 3180 1200 0 0 {name=l90 lab=o1b}
C {lab_pin.sym} 3220 1170 0 0 {name=l91 lab=t1b}
C {lab_pin.sym} 3220 1200 0 0 {name=l92 lab=vdd}
T {sense} 3240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 1200 0 0 {name=MS4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1230 0 0 {name=l93 lab=cm1}
C {lab_pin.sym} 3680 1200 0 0 {name=l94 lab=ref1}
C {lab_pin.sym} 3720 1170 0 0 {name=l95 lab=t1b}
C {lab_pin.sym} 3720 1200 0 0 {name=l96 lab=vdd}
T {sense} 3740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MD1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l97 lab=cm1}
C {lab_pin.sym} 180 1600 0 0 {name=l98 lab=cm1}
C {lab_pin.sym} 220 1630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l100 lab=vss}
T {mirrors 1:2 into M3, M4, short for a fast cm1 pole} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MDD1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l101 lab=dm1}
C {lab_pin.sym} 680 1600 0 0 {name=l102 lab=dm1}
C {lab_pin.sym} 720 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 720 1600 0 0 {name=l104 lab=vss}
T {same Vds on both sides of the sense pairs, DIBL} 740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M7 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l105 lab=op}
C {lab_pin.sym} 1180 1600 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 1220 1570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l108 lab=vdd}
T {20 uA fixed share} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=M8 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1630 0 0 {name=l109 lab=on}
C {lab_pin.sym} 1680 1600 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1720 1570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1720 1600 0 0 {name=l112 lab=vdd}
T {20 uA fixed share} 1740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=M7B L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1630 0 0 {name=l113 lab=op}
C {lab_pin.sym} 2180 1600 0 0 {name=l114 lab=cm2p}
C {lab_pin.sym} 2220 1570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2220 1600 0 0 {name=l116 lab=vdd}
T {50 uA cmfb2 share, range 0 to 100} 2240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1600 0 0 {name=M8B L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1630 0 0 {name=l117 lab=on}
C {lab_pin.sym} 2680 1600 0 0 {name=l118 lab=cm2p}
C {lab_pin.sym} 2720 1570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2720 1600 0 0 {name=l120 lab=vdd}
T {50 uA cmfb2 share, range 0 to 100} 2740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1600 0 0 {name=M5 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 0 {name=l121 lab=op}
C {lab_pin.sym} 3180 1600 0 0 {name=l122 lab=o1b}
C {lab_pin.sym} 3220 1630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3220 1600 0 0 {name=l124 lab=vss}
T {60 uA, gm for the output pole against 2.2 pF} 3240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 1600 0 0 {name=M6 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1570 0 0 {name=l125 lab=on}
C {lab_pin.sym} 3680 1600 0 0 {name=l126 lab=o1a}
C {lab_pin.sym} 3720 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3720 1600 0 0 {name=l128 lab=vss}
T {60 uA, gm for the output pole against 2.2 pF} 3740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=CC1 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l129 lab=o1b}
C {lab_pin.sym} 200 2030 0 0 {name=l130 lab=zb}
T {Miller, sets GBW with the pair gm} 240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2000 0 0 {name=CC2 model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1970 0 0 {name=l131 lab=o1a}
C {lab_pin.sym} 700 2030 0 0 {name=l132 lab=za}
T {Miller, sets GBW with the pair gm} 740 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2000 0 0 {name=RA W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l133 lab=op}
C {lab_pin.sym} 1200 2030 0 0 {name=l134 lab=ocm}
C {lab_pin.sym} 1180 2000 0 0 {name=l135 lab=vss}
T {about 200k, light load on the output} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 2000 0 0 {name=RB W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1970 0 0 {name=l136 lab=on}
C {lab_pin.sym} 1700 2030 0 0 {name=l137 lab=ocm}
C {lab_pin.sym} 1680 2000 0 0 {name=l138 lab=vss}
T {about 200k, light load on the output} 1740 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2000 0 0 {name=CA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1970 0 0 {name=l139 lab=op}
C {lab_pin.sym} 2200 2030 0 0 {name=l140 lab=ocm}
T {flattens the average at high frequency} 2240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2000 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1970 0 0 {name=l141 lab=on}
C {lab_pin.sym} 2700 2030 0 0 {name=l142 lab=ocm}
T {flattens the average at high frequency} 2740 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2000 0 0 {name=MT2 L=2 W=88 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2030 0 0 {name=l143 lab=t2}
C {lab_pin.sym} 3180 2000 0 0 {name=l144 lab=vbl}
C {lab_pin.sym} 3220 1970 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3220 2000 0 0 {name=l146 lab=vdd}
T {20 uA sense tail, CM2 loop gain} 3240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 2000 0 0 {name=MS5 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 2030 0 0 {name=l147 lab=cm2}
C {lab_pin.sym} 3680 2000 0 0 {name=l148 lab=ocm}
C {lab_pin.sym} 3720 1970 0 0 {name=l149 lab=t2}
C {lab_pin.sym} 3720 2000 0 0 {name=l150 lab=vdd}
T {weak inversion for gain} 3740 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2400 0 0 {name=MS6 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l151 lab=dm2}
C {lab_pin.sym} 180 2400 0 0 {name=l152 lab=vcm}
C {lab_pin.sym} 220 2370 0 0 {name=l153 lab=t2}
C {lab_pin.sym} 220 2400 0 0 {name=l154 lab=vdd}
T {sense} 240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=MD2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l155 lab=cm2}
C {lab_pin.sym} 680 2400 0 0 {name=l156 lab=cm2}
C {lab_pin.sym} 720 2430 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 720 2400 0 0 {name=l158 lab=vss}
T {10 uA at balance} 740 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MDD2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l159 lab=dm2}
C {lab_pin.sym} 1180 2400 0 0 {name=l160 lab=dm2}
C {lab_pin.sym} 1220 2430 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l162 lab=vss}
T {same Vds on both sides of the sense pair} 1240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2400 0 0 {name=MX2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 0 {name=l163 lab=cm2p}
C {lab_pin.sym} 1680 2400 0 0 {name=l164 lab=cm2}
C {lab_pin.sym} 1720 2430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1720 2400 0 0 {name=l166 lab=vss}
T {turns the sense current around} 1740 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2400 0 0 {name=MY2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2430 0 0 {name=l167 lab=cm2p}
C {lab_pin.sym} 2180 2400 0 0 {name=l168 lab=cm2p}
C {lab_pin.sym} 2220 2370 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2220 2400 0 0 {name=l170 lab=vdd}
T {mirrors 1:5 into M7B, M8B} 2240 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2800 0 0 {name=RZ1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2770 0 0 {name=l171 lab=zb}
C {lab_pin.sym} 200 2830 0 0 {name=l172 lab=op}
C {lab_pin.sym} 180 2800 0 0 {name=l173 lab=vss}
T {about 10k in series with the Miller cap moves its zero into the left half-plane near the output pole, which pays for the faster loop of the dummy phase} 240 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 2800 0 0 {name=RZ2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2770 0 0 {name=l174 lab=za}
C {lab_pin.sym} 700 2830 0 0 {name=l175 lab=on}
C {lab_pin.sym} 680 2800 0 0 {name=l176 lab=vss}
T {as RZ1} 740 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MEQZ L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l177 lab=za}
C {lab_pin.sym} 1180 2800 0 0 {name=l178 lab=eq}
C {lab_pin.sym} 1220 2830 0 0 {name=l179 lab=zb}
C {lab_pin.sym} 1220 2800 0 0 {name=l180 lab=vss}
T {as MEQ, for the Miller caps' inner plates, which sit behind RZ1 and RZ2 and would otherwise keep the previous read} 1240 2840 0 0 0.2 0.2 {}
T {input common mode} -200 3050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3200 0 0 {name=MBUSP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l300 lab=xp}
C {lab_pin.sym} 180 3200 0 0 {name=l301 lab=eq}
C {lab_pin.sym} 220 3230 0 0 {name=l302 lab=vcm}
C {lab_pin.sym} 220 3200 0 0 {name=l303 lab=vss}
T {240 ohm at ss_cold against the bus's 1.1 pF, so a 1.6 ns short leaves 0.3% of any excursion} 240 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3200 0 0 {name=MBUSN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3170 0 0 {name=l304 lab=xn}
C {lab_pin.sym} 680 3200 0 0 {name=l305 lab=eq}
C {lab_pin.sym} 720 3230 0 0 {name=l306 lab=vcm}
C {lab_pin.sym} 720 3200 0 0 {name=l307 lab=vss}
T {as MBUSP} 740 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MPDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l308 lab=xp}
C {lab_pin.sym} 1180 3200 0 0 {name=l309 lab=pd}
C {lab_pin.sym} 1220 3230 0 0 {name=l310 lab=vcm}
C {lab_pin.sym} 1220 3200 0 0 {name=l311 lab=vss}
T {holds the bus at vcm in power-down, so it wakes where the pair works} 1240 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3200 0 0 {name=MPDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 3170 0 0 {name=l312 lab=xn}
C {lab_pin.sym} 1680 3200 0 0 {name=l313 lab=pd}
C {lab_pin.sym} 1720 3230 0 0 {name=l314 lab=vcm}
C {lab_pin.sym} 1720 3200 0 0 {name=l315 lab=vss}
T {as MPDP} 1740 3240 0 0 0.2 0.2 {}
