v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -340 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=vctrlp}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=vsw}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MSPA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vsw}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=pa}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vctrlp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {P starve: small gate area, its triode channel charge slows the tail} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=pa}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=mid}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {switch 2/0.15} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {switch 1/0.15} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSNA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=na}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {N starve: 1 ns near vctrl 1.3 V at tt, sigma Vt about 5 mV} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MSPB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l17 lab=vsw}
C {lab_pin.sym} 720 -270 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 680 -300 0 0 {name=l19 lab=vctrlp}
C {lab_pin.sym} 720 -300 0 0 {name=l20 lab=vdd}
T {P starve: small gate area, its triode channel charge slows the tail} 760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 720 -120 0 0 {name=l22 lab=out}
C {lab_pin.sym} 680 -150 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 720 -150 0 0 {name=l24 lab=vdd}
T {switch 2/0.15} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 720 30 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 680 0 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vss}
T {switch 1/0.15} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MSNB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 720 180 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 680 150 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} 720 150 0 0 {name=l32 lab=vss}
T {N starve: 1 ns near vctrl 1.3 V at tt, sigma Vt about 5 mV} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MDP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l33 lab=vsw}
C {lab_pin.sym} 1520 -120 0 0 {name=l34 lab=dummy1}
C {lab_pin.sym} 1480 -150 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 1520 -150 0 0 {name=l36 lab=vdd}
T {tap inverter copy} 1560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MDN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l37 lab=dummy1}
C {lab_pin.sym} 1520 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 1520 0 0 0 {name=l40 lab=vss}
T {tap inverter copy} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MDP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l41 lab=vsw}
C {lab_pin.sym} 2020 -120 0 0 {name=l42 lab=dummy2}
C {lab_pin.sym} 1980 -150 0 0 {name=l43 lab=mid}
C {lab_pin.sym} 2020 -150 0 0 {name=l44 lab=vdd}
T {tap inverter copy} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MDN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l45 lab=dummy2}
C {lab_pin.sym} 2020 30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 2020 0 0 0 {name=l48 lab=vss}
T {tap inverter copy} 2060 -20 0 0 0.2 0.2 {}
C {capa.sym} 1500 250 0 0 {name=CW value=5f}
C {lab_pin.sym} 1500 220 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 1500 280 0 0 {name=l50 lab=vss}
T {tap wire estimate copy} 1540 230 0 0 0.2 0.2 {}
T {Two identical starved inverters: every edge passes one N-starved and one P-starved transition} -400 -520 0 0 0.2 0.2 {}
T {Sources on the switched rail vsw, every n-well on vdd} -400 -460 0 0 0.2 0.2 {}
T {The inner node carries a copy of the tap load (two tap inverters and the wire), so rise equals fall} -400 -490 0 0 0.2 0.2 {}
