v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vctrlp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vsw}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=vsw}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=top}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {series power-down switch, wide so it drops a few mV only} 140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=top}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=vctrlp}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=vctrlp}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {copy of the stage's P starving device, diode} 440 160 0 0 0.2 0.2 {}
T {Fed from vsw like the stages, so vctrlp follows the header drop and the P starving current does not} 140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=vctrlp}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {copy of the stage's N starving device} 740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l13 lab=vctrlp}
C {lab_pin.sym} 1080 100 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 1120 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {parks vctrlp at vss in power-down} 1040 160 0 0 0.2 0.2 {}
