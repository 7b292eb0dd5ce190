* skavo readout amplifier loop gains, read and reset configurations
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_cell.spice
.include build/xschem/skavo_dummy.spice
.param vdd=1.8
.param vstore=0.25

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcms 0 0.6
rcm vcms vcm 50
iref 0 iref 10u
rref iref 0 1meg
vpd pd 0 0
xbias iref pd vbn vbp vdd 0 skavo_bias

* Each loop is opened with 1 GH for the DC point and 1 F to inject. The floating bus gets its
* DC point from gigaohm resistors, and a source in series with the feedback resistor stands
* for the charge of a full-scale cell (op near 0.85 V, on near 0.35 V).

* differential loop, read: cell k selected, opened at the amplifier inputs
* (a second amplifier on the bus stands in for the opened input)
xampa iap ian oap oan vcm vbn vbp pd vdd 0 0 skavo_amp
xrepa bap ban rap ran vcm vbn vbp pd vdd 0 0 skavo_amp
crepap rap 0 1.7p
crepan ran 0 1.7p
lbrkap bap iap 1g
lbrkan ban ian 1g
cinjap iap jap 1
cinjan ian jan 1
vinjap jap 0 0 ac 0.5
vinjan jan 0 0 ac -0.5
xcella 0 vcm vcm vcm vdd 0 bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea1 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea2 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea3 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea4 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea5 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea6 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea7 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea8 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea9 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea10 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea11 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea12 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea13 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea14 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea15 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea16 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea17 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea18 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea19 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea20 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea21 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea22 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea23 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea24 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea25 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea26 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea27 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea28 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea29 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea30 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xidlea31 0 vcm vcm vcm 0 vdd bap ban oap oan 0 vdd vdd 0 skavo_cell
xdummya 0 vdd 0 vdd vcm bap ban oap oan vdd 0 skavo_dummy
cdacap oap 0 1.5p
cdacan oan 0 1.5p
cwoap oap 0 200f
cwoan oan 0 200f
cwxap bap 0 200f
cwxan ban 0 200f
vstap oap stap {vstore}
vstan oan stan {-vstore}
rfbap stap bap 10g
rfban stan ban 10g
rbusap bap vcm 1g
rbusan ban vcm 1g

* differential loop, reset: dummy cell connected
xampz izp izn ozp ozn vcm vbn vbp pd vdd 0 0 skavo_amp
xrepz bzp bzn rzp rzn vcm vbn vbp pd vdd 0 0 skavo_amp
crepzp rzp 0 1.7p
crepzn rzn 0 1.7p
lbrkzp bzp izp 1g
lbrkzn bzn izn 1g
cinjzp izp jzp 1
cinjzn izn jzn 1
vinjzp jzp 0 0 ac 0.5
vinjzn jzn 0 0 ac -0.5
xcellz 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez1 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez2 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez3 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez4 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez5 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez6 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez7 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez8 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez9 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez10 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez11 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez12 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez13 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez14 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez15 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez16 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez17 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez18 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez19 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez20 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez21 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez22 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez23 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez24 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez25 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez26 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez27 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez28 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez29 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez30 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xidlez31 0 vcm vcm vcm 0 vdd bzp bzn ozp ozn 0 vdd vdd 0 skavo_cell
xdummyz vdd 0 0 vdd vcm bzp bzn ozp ozn vdd 0 skavo_dummy
cdaczp ozp 0 1.5p
cdaczn ozn 0 1.5p
cwozp ozp 0 200f
cwozn ozn 0 200f
cwxzp bzp 0 200f
cwxzn bzn 0 200f
vstzp ozp stzp {0}
vstzn ozn stzn {0}
rfbzp stzp bzp 10g
rfbzn stzn bzn 10g
rbuszp bzp vcm 1g
rbuszn bzn vcm 1g

* Copy of skavo_amp with the load gates of each CMFB brought out, so that the loop can be
* opened there. Made from the amplifier netlist; remake it whenever the amplifier changes.
.include build/bench/skavo_amp_cmopen.spice


* first-stage CM loop opened, read configuration
xampc bcp bcn ocp ocn vcm vbn vbp pd vdd 0 0 cm1s cm1d cm2c cm2c skavo_amp_cmopen
xcellc 0 vcm vcm vcm vdd 0 bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec1 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec2 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec3 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec4 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec5 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec6 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec7 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec8 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec9 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec10 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec11 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec12 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec13 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec14 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec15 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec16 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec17 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec18 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec19 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec20 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec21 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec22 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec23 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec24 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec25 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec26 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec27 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec28 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec29 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec30 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xidlec31 0 vcm vcm vcm 0 vdd bcp bcn ocp ocn 0 vdd vdd 0 skavo_cell
xdummyc 0 vdd 0 vdd vcm bcp bcn ocp ocn vdd 0 skavo_dummy
cdaccp ocp 0 1.5p
cdaccn ocn 0 1.5p
cwocp ocp 0 200f
cwocn ocn 0 200f
cwxcp bcp 0 200f
cwxcn bcn 0 200f
vstcp ocp stcp {vstore}
vstcn ocn stcn {-vstore}
rfbcp stcp bcp 10g
rfbcn stcn bcn 10g
rbuscp bcp vcm 1g
rbuscn bcn vcm 1g
l1 cm1s cm1d 1g
c1 cm1d inj1 1
v1 inj1 0 0 ac 1

* second-stage CM loop opened, read configuration
xampd bdp bdn odp odn vcm vbn vbp pd vdd 0 0 cm1e cm1e cm2s cm2d skavo_amp_cmopen
xcelld 0 vcm vcm vcm vdd 0 bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled1 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled2 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled3 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled4 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled5 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled6 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled7 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled8 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled9 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled10 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled11 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled12 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled13 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled14 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled15 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled16 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled17 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled18 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled19 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled20 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled21 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled22 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled23 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled24 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled25 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled26 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled27 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled28 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled29 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled30 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xidled31 0 vcm vcm vcm 0 vdd bdp bdn odp odn 0 vdd vdd 0 skavo_cell
xdummyd 0 vdd 0 vdd vcm bdp bdn odp odn vdd 0 skavo_dummy
cdacdp odp 0 1.5p
cdacdn odn 0 1.5p
cwodp odp 0 200f
cwodn odn 0 200f
cwxdp bdp 0 200f
cwxdn bdn 0 200f
vstdp odp stdp {vstore}
vstdn odn stdn {-vstore}
rfbdp stdp bdp 10g
rfbdn stdn bdn 10g
rbusdp bdp vcm 1g
rbusdn bdn vcm 1g
l2 cm2s cm2d 1g
c2 cm2d inj2 1
v2 inj2 0 0 ac 1
.option trtol=1
.control
set num_threads=1
save oap oan bap ban iap ian bzp bzn izp izn cm1s cm1d cm2s cm2d
op
let outd = v(oap) - v(oan)
let outc = (v(oap) + v(oan)) / 2
echo "read_out_diff_v = $&outd"
echo "read_out_cm_v = $&outc"
ac dec 40 10k 10g
let loops = 4
let pm = vector(4)
let ugf = vector(4)
let gain = vector(4)
let k = 0
while k < loops
  if k = 0
    let tr = -(v(bap) - v(ban)) / (v(iap) - v(ian))
  end
  if k = 1
    let tr = -(v(bzp) - v(bzn)) / (v(izp) - v(izn))
  end
  if k = 2
    let tr = -v(cm1s) / v(cm1d)
  end
  if k = 3
    let tr = -v(cm2s) / v(cm2d)
  end
  let trdb = db(tr)
  let trph = 180 / pi * cph(tr)
  let fu = -1
  meas ac fu when trdb=0 fall=1
  if fu > 0
    meas ac phu find trph at=$&fu
    let pm[k] = 180 + phu
    let ugf[k] = fu / 1e6
  else
    let pm[k] = -999
    let ugf[k] = -1
  end
  let gain[k] = trdb[0]
  let k = k + 1
end
let pmd = pm[0]
let pmz = pm[1]
let pm1 = pm[2]
let pm2 = pm[3]
let ug0 = ugf[0]
let ugz = ugf[1]
let ug1 = ugf[2]
let ug2 = ugf[3]
let g0 = gain[0]
let g1 = gain[2]
let g2 = gain[3]
echo "pm_deg = $&pmd"
echo "pm_reset_deg = $&pmz"
echo "pm_cm1_deg = $&pm1"
echo "pm_cm2_deg = $&pm2"
echo "ugf_mhz = $&ug0"
echo "ugf_reset_mhz = $&ugz"
echo "ugf_cm1_mhz = $&ug1"
echo "ugf_cm2_mhz = $&ug2"
echo "loop_gain_db = $&g0"
echo "loop_gain_cm1_db = $&g1"
echo "loop_gain_cm2_db = $&g2"
rusage all
.endc
.end
