* cell droop over a 4.1 us hold, inputs and outputs at the opposite full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_cell.spice

vdd vdd 0 {vdd}
vcmsrc vcms 0 0.6
rcm vcms vcm 50

* inputs swap to the opposite full scale once the cell has sampled
vinp inps 0 pwl(0 0.85 20n 0.85 21n 0.35)
vinn inns 0 pwl(0 0.35 20n 0.35 21n 0.85)
rinp inps inp 50
rinn inns inn 50

* read bus as another cell's read leaves it
vop ops 0 0.35
von ons 0 0.85
rop ops op 50
ron ons on 50
vxp xps 0 0.6
rxp xps xp 50
rxn xps xn 50

vwrin wrin 0 pulse(0 {vdd} 5n 100p 100p 3n 10u)
xwr wrin 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
vselb selbs 0 {vdd}
xsel selbs 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2
xselinv selb 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
xcell wr inp inn vcm sel selb xp xn op on 0 vdd vdd 0 skavo_cell

.option trtol=1
.control
set num_threads=1
save xcell.ptop xcell.pbot xcell.ntop xcell.nbot
tran 0.1n 4130n 0 5n
* The readout returns the charge on the bottom plates, and the input plates sit at vcm in hold,
* so the bottom-plate difference is the held sample.
let held = v(xcell.nbot) - v(xcell.pbot)
let start = 0
let stop = 0
meas tran start find held at=30n
meas tran stop find held at=4130n
let droop = abs(stop - start) * 1000
echo "held_start_v = $&start"
echo "droop_mv = $&droop"
.endc
.end
