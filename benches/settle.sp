* skavo readout settling, flip-around reads of full-scale cells, each after its reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_cell.spice
.include build/xschem/skavo_dummy.spice
.param vdd=1.8
.option method=gear

* supplies and references
vdd vdd 0 {vdd}
vddamp vdda 0 {vdd}
vddbias vddb 0 {vdd}
vcmsrc vcms 0 0.6
rcm vcms vcm 50
iref 0 iref 10u
rref iref 0 1meg
vpd pd 0 0

xbias iref pd vbn vbp vddb 0 skavo_bias
xamp xp xn op on vcm vbn vbp pd vdda 0 short skavo_amp

* SAR DAC and read-bus wire on each line
cdacp op 0 1.5p
cdacn on 0 1.5p
cwop op 0 200f
cwon on 0 200f
cwxp xp 0 200f
cwxn xn 0 200f

* three cells, read in turn: -0.5 V, then +0.5 V twice
vinp inps 0 0.85
vinn inns 0 0.35
rinp inps inp 50
rinn inns inn 50
xcella wr inn inp vcm sela selba xp xn op on 0 vdd vdd 0 skavo_cell
xcellb wr inp inn vcm selb selbb xp xn op on 0 vdd vdd 0 skavo_cell
xcellc wr inp inn vcm selc selbc xp xn op on 0 vdd vdd 0 skavo_cell

* the other 29 cells, idle, as bus load
xidle1 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle2 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle3 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle4 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle5 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle6 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle7 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle8 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle9 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle10 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle11 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle12 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle13 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle14 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle15 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle16 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle17 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle18 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle19 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle20 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle21 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle22 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle23 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle24 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle25 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle26 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle27 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle28 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell
xidle29 0 vcm vcm vcm 0 vdd xp xn op on 0 vdd vdd 0 skavo_cell

* dummy cell for the reset periods
xdummy rst rstb short shortb vcm xp xn op on vdd 0 skavo_dummy

* Reset periods start at 0, 128 and 256 ns. The later two take the drivers' shortest timing: a 1.45 ns
* short, 0.2 ns to the dummy, and the dummy until 1 ns before the select (28 ns); each cell is read for
* the 95 ns that follow.
* The second reset's dummy phase is held for another 60 ns in a second run, which gives the bus
* voltage that the offset settles to.
.param hold=0
vwr wr 0 pwl(0 0 0.5n 0 0.7n {vdd} 3.5n {vdd} 3.7n 0)
vshort short 0 pwl(0 0 0.1n {vdd} 4n {vdd} 4.2n 0 129n 0 129.2n {vdd} 130.45n {vdd} 130.65n 0 257n 0 257.2n {vdd} 258.45n {vdd} 258.65n 0)
vshortb shortb 0 pwl(0 {vdd} 0.1n 0 4n 0 4.2n {vdd} 129n {vdd} 129.2n 0 130.45n 0 130.65n {vdd} 257n {vdd} 257.2n 0 258.45n 0 258.65n {vdd})
vrst rst 0 pwl(0 0 8n 0 8.2n {vdd} 31n {vdd} 31.2n 0 130.85n 0 131.05n {vdd} {159n+hold} {vdd} {159.2n+hold} 0 258.85n 0 259.05n {vdd} 287n {vdd} 287.2n 0)
vrstb rstb 0 pwl(0 {vdd} 8n {vdd} 8.2n 0 31n 0 31.2n {vdd} 130.85n {vdd} 131.05n 0 {159n+hold} 0 {159.2n+hold} {vdd} 258.85n {vdd} 259.05n 0 287n 0 287.2n {vdd})
vsela sela 0 pwl(0 0 32n 0 32.2n {vdd} 127n {vdd} 127.2n 0)
vselba selba 0 pwl(0 {vdd} 32n {vdd} 32.2n 0 127n 0 127.2n {vdd})
vselb selb 0 pwl(0 0 {160n+hold} 0 {160.2n+hold} {vdd} 255n {vdd} 255.2n 0)
vselbb selbb 0 pwl(0 {vdd} {160n+hold} {vdd} {160.2n+hold} 0 255n 0 255.2n {vdd})
vselc selc 0 pwl(0 0 288n 0 288.2n {vdd})
vselbc selbc 0 pwl(0 {vdd} 288n {vdd} 288.2n 0)

.option trtol=1
.control
set num_threads=1
save op on xp xn i(vddamp) i(vddbias)
tran 0.05n 420n 0 0.1n
let vd = v(op) - v(on)

* settling of the second read, which follows a read of the opposite full scale
let vstart = 1
let vfinal = 1
meas tran vstart find vd at=159.2n
meas tran vfinal find vd at=254n
let band = 0.005 * abs(vfinal - vstart)
let err = abs(vd - vfinal)
let tlast = -1
meas tran tlast when err=$&band cross=last from=159.2n to=254n
if tlast > 0
  let settle = (tlast - 159.2n) * 1e9
else
  let settle = 1000
end
echo "settle_ns = $&settle"
echo "final_v = $&vfinal"

* Cells b and c hold the same value, but b follows -0.5 V and c follows +0.5 V. Half their
* difference is what the reset leaves of the previous read.
let vfirst = 1
let vthird = 1
let vreset = 1
meas tran vfirst find vd at=126n
meas tran vthird find vd at=419n
meas tran vreset find vd at=159n
let history_mv = (vthird - vfinal) / 2 * 1000
let reset_mv = vreset * 1000
echo "first_read_v = $&vfirst"
echo "third_read_v = $&vthird"
echo "reset_out_mv = $&reset_mv"
echo "history_mv = $&history_mv"

* Offset stored in reset: the bus at the end of the dummy phase against the bus after another 60 ns
* of it, from a second run of the same mismatch sample. An extrapolation from the bus alone was
* fooled by the loop's overshoot and by a slow tail of the common-mode loops. Zero without mismatch.
let vbus = v(xp) - v(xn)
let bus_end = 0
meas tran bus_end find vbus at=159n
let bus_reset_mv = bus_end * 1000
echo "bus_reset_mv = $&bus_reset_mv"
set bus_end_v = $&bus_end

* idle currents, at the end of the second read
let iamp = 1
let ibias = 1
meas tran iamp avg i(vddamp) from=230n to=254n
meas tran ibias avg i(vddbias) from=230n to=254n
let iamp_ua = -iamp * 1e6
let ibias_ua = -ibias * 1e6
echo "idd_amp_ua = $&iamp_ua"
echo "idd_bias_ua = $&ibias_ua"

* second run, dummy phase held
alterparam hold=60n
reset
tran 0.05n 220n 0 0.1n
let vbus = v(xp) - v(xn)
let bus_final = 0
meas tran bus_final find vbus at=218n
let bus_final_mv = bus_final * 1000
echo "bus_final_mv = $&bus_final_mv"
if abs(bus_final) > 1e-5
  let unsettled = abs((bus_final - ($bus_end_v)) / bus_final) * 100
  echo "offset_unsettled_pct = $&unsettled"
end
rusage all
.endc
.end
