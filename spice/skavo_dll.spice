* skavo_dll: launcher, line, detector, pump and vctrlp replica
.subckt skavo_dll clk_ref run hold pd vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 vctrl vctrlp vdd vss
* The line, its launcher gate and replica stages, the tap loads, vctrlp's replica and the detector's
* tap inverters and P-starved timer half run from the switched rail vsw, which the header shuts
* while pd (park) is high.
Xrail pd vsw vdd vss skavo_rail_line
Xlauncher clk_ref run pd vctrl vctrlp launch vsw vdd vss skavo_launcher
Xline launch tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 vctrl vctrlp vsw vdd vss skavo_line
Xpfd tap0 tap32 hold vctrl vctrlp pd up upb dn dnb vsw vdd vss skavo_pfd
Xpump up dn upb dnb pd vbn vbp vctrl vdd vss skavo_pump
Xreplica vctrl pd vctrlp vsw vdd vss skavo_replica
.ends
