* switched rails for the line and the cells' write drivers

* Both headers are hvt for their low leakage with the gate at vdd. A header that drops 1 mV moves
* every stage by a few picoseconds if vctrlp does not follow it, so the replica sits on the same rail.

.subckt skavo_rail_line park vsw vdd vss
* header: 2.4 mV average drop and 2.6 mV of ripple at tt with the line locked (wake bench);
* 1000 um changed the lock error by no more than the step control's scatter
XMhead vsw park vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1
* decoupling, under the line's routing
XCdec1 vsw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCdec2 vsw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends

.subckt skavo_rail_array park vsw vdd vss
* header: the write drivers switch about 12 pC each period, more than the line, so it is wider
XMhead vsw park vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0 mult=1
* decoupling along the array
XCdec1 vsw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCdec2 vsw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCdec3 vsw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCdec4 vsw vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends
