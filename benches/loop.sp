* skavo readout amplifier loop gains, read and reset configurations
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_cell.spice
.include build/xschem/skavo_dummy.spice
.param vdd=1.8
.param vstore=0.25
.csparam supply={vdd}
.csparam vstore={vstore}

* The amplifier leaf, netlisted with the gates of each common-mode loop brought out as ports
* (tools/loop_view.py), so that every loop can be broken on one circuit.
.include build/bench/skavo_amp_cmopen.spice

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcms 0 0.6
rcm vcms vcm 50
iref 0 iref 10u
rref iref 0 1meg
vpd pd 0 0
xbias iref pd vbn vbp vdd 0 skavo_bias

* The differential loop is opened at the amplifier's inputs: 1 GH carries the DC point and 1 F
* injects, and a second amplifier on the bus stands in for the opened inputs' load. For the
* common-mode loops the differential loop is closed again (the break shorted, the injection and the
* stand-in taken off), and each is measured by a series source at its gates, which see a high
* impedance, so T = -v(return)/v(gate). The four measurements share one amplifier and one 32-cell
* bus, which keeps the run near 1 GB.
xamp xp xn op on vcm vbn vbp pd vdd 0 0 cm1 cm1x cm2 cm2x skavo_amp_cmopen
lbrkp bp xp 1g
lbrkn bn xn 1g
cinjp xp jp 1
cinjn xn jn 1
vinjp jp 0 0 ac 0.5
vinjn jn 0 0 ac -0.5
vinj1 cm1x cm1 0 ac 0
vinj2 cm2x cm2 0 ac 0
xrep rp rn rop ron vcm vbn vbp pd vdd 0 0 cm1r cm1r cm2r cm2r skavo_amp_cmopen
rrepp bp rp 1m
rrepn bn rn 1m
rrepdcp rp vcm 1g
rrepdcn rn vcm 1g
crepp rop 0 1.7p
crepn ron 0 1.7p

* bus: cell 1 selected for the read, the dummy cell for the reset, 31 idle cells
vsel sel 0 {vdd}
vselb selb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xcell1 0 vcm vcm vcm sel selb bp bn op on 0 vdd vdd 0 skavo_cell
xidle2 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle3 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle4 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle5 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle6 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle7 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle8 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle9 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle10 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle11 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle12 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle13 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle14 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle15 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle16 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle17 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle18 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle19 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle20 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle21 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle22 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle23 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle24 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle25 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle26 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle27 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle28 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle29 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle30 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle31 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xidle32 0 vcm vcm vcm 0 vdd bp bn op on 0 vdd vdd 0 skavo_cell
xdummy rst rstb 0 vdd vcm bp bn op on vdd 0 skavo_dummy

* SAR load and wire estimates
cdacp op 0 1.5p
cdacn on 0 1.5p
cwop op 0 200f
cwon on 0 200f
cwxp bp 0 200f
cwxn bn 0 200f

* The floating bus gets its DC point from gigaohm resistors, and a source in series with the
* feedback resistor stands for the charge of a full-scale cell in the read (op near 0.85 V, on
* near 0.35 V); the reset holds none.
vstp op stp {vstore}
vstn on stn {-vstore}
rfbp stp bp 10g
rfbn stn bn 10g
rbusp bp vcm 1g
rbusn bn vcm 1g

.option trtol=1
.control
set num_threads=1
save op on xp xn bp bn cm1 cm1x cm2 cm2x
op
let outd = v(op) - v(on)
let outc = (v(op) + v(on)) / 2
echo "read_out_diff_v = $&outd"
echo "read_out_cm_v = $&outc"

* differential loop, read configuration

ac dec 40 10k 10g
let tr = -(v(bp) - v(bn)) / (v(xp) - v(xn))
let trdb = db(tr)
let trph = 180 / pi * cph(tr)
let fu = -1
let phu = -1179
meas ac fu when trdb=0 fall=1
if fu > 0
  meas ac phu find trph at=$&fu
end
let pm_read = 180 + phu
let ugf_read = fu / 1e6
let gain_read = trdb[0]
set pm_read = "$&pm_read"
set ugf_read = "$&ugf_read"
set gain_read = "$&gain_read"

* differential loop, reset configuration: cell 1 off, the dummy cell on, no stored charge
alter vsel dc = 0
alter vselb dc = $&supply
alter vrst dc = $&supply
alter vrstb dc = 0
alter vstp dc = 0
alter vstn dc = 0
ac dec 40 10k 10g
let tr = -(v(bp) - v(bn)) / (v(xp) - v(xn))
let trdb = db(tr)
let trph = 180 / pi * cph(tr)
let fu = -1
let phu = -1179
meas ac fu when trdb=0 fall=1
if fu > 0
  meas ac phu find trph at=$&fu
end
let pm_reset = 180 + phu
let ugf_reset = fu / 1e6
let gain_reset = trdb[0]
set pm_reset = "$&pm_reset"
set ugf_reset = "$&ugf_reset"
set gain_reset = "$&gain_reset"

* first-stage CM loop, read configuration
alter vsel dc = $&supply
alter vselb dc = 0
alter vrst dc = 0
alter vrstb dc = $&supply
alter vstp dc = $&vstore
alter vstn dc = -$&vstore
alter lbrkp = 1e-12
alter lbrkn = 1e-12
alter cinjp = 1e-21
alter cinjn = 1e-21
alter rrepp = 1e12
alter rrepn = 1e12
alter vinjp acmag = 0
alter vinjn acmag = 0
alter vinj1 acmag = 1
ac dec 40 10k 10g
let tr = -v(cm1) / v(cm1x)
let trdb = db(tr)
let trph = 180 / pi * cph(tr)
let fu = -1
let phu = -1179
meas ac fu when trdb=0 fall=1
if fu > 0
  meas ac phu find trph at=$&fu
end
let pm_cm1 = 180 + phu
let ugf_cm1 = fu / 1e6
let gain_cm1 = trdb[0]
set pm_cm1 = "$&pm_cm1"
set ugf_cm1 = "$&ugf_cm1"
set gain_cm1 = "$&gain_cm1"

* second-stage CM loop, read configuration
alter vinj1 acmag = 0
alter vinj2 acmag = 1
ac dec 40 10k 10g
let tr = -v(cm2) / v(cm2x)
let trdb = db(tr)
let trph = 180 / pi * cph(tr)
let fu = -1
let phu = -1179
meas ac fu when trdb=0 fall=1
if fu > 0
  meas ac phu find trph at=$&fu
end
let pm_cm2 = 180 + phu
let ugf_cm2 = fu / 1e6
let gain_cm2 = trdb[0]
set pm_cm2 = "$&pm_cm2"
set ugf_cm2 = "$&ugf_cm2"
set gain_cm2 = "$&gain_cm2"

echo "pm_deg = $pm_read"
echo "pm_reset_deg = $pm_reset"
echo "pm_cm1_deg = $pm_cm1"
echo "pm_cm2_deg = $pm_cm2"
echo "ugf_mhz = $ugf_read"
echo "ugf_reset_mhz = $ugf_reset"
echo "ugf_cm1_mhz = $ugf_cm1"
echo "ugf_cm2_mhz = $ugf_cm2"
echo "loop_gain_db = $gain_read"
echo "loop_gain_cm1_db = $gain_cm1"
echo "loop_gain_cm2_db = $gain_cm2"
rusage all
.endc
.end
