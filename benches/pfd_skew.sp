pfd_skew: detector and pump net charge against input skew
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_pump.spice
.include spice/skavo_pfd.spice
.param vdd=1.8
.param skew=0 vhold=0.9

vdd vdd 0 {vdd}
vctrl vctrl 0 {vhold}

* bias diodes of the fixed interface
iref_n vdd vbn 10u
rref_n vdd vbn 1Meg
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_p vbp 0 10u
rref_p vbp 0 1Meg
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ref falls at 10, 30, 50 ns; fb falls skew later
vrefsrc refsrc 0 pulse(0 {vdd} 6.9n 100p 100p 3n 20n)
vfbsrc fbsrc 0 pulse(0 {vdd} {6.9n+skew} 100p 100p 3n 20n)
vholdsrc holdsrc 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vpd pd 0 0
Xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
Xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

Xpfd ref fb hold pd up upb dn dnb vdd vdd 0 skavo_pfd
Xpump up dn upb dnb pd vbn vbp vctrl vdd 0 skavo_pump

.option trtol=1
.control
set num_threads=1
save i(vctrl) v(up) v(dn) v(ref) v(fb)
let skews = vector(9)
let charges = vector(9)
let k = 0
foreach s -100 -75 -50 -25 0 25 50 75 100
  let skewval = $s*1e-12
  alterparam skew = $&skewval
  reset
  * The 20 ps step limit avoids a timestep failure at some fb edge times.
  tran 2p 66n 0 20p
  let vh = v(vdd)[0]/2
  * charge over the comparison at 50 ns, as the skipped first ref edge leaves a long dn pulse before it
  let qin = 0
  meas tran qin integ i(vctrl) from=45n to=65n
  let q_fc = qin*1e15
  let skews[k] = $s
  let charges[k] = q_fc
  echo "charge_fc_at_$s = $&q_fc"
  if $s = 0
    let upw = 0
    meas tran upw trig v(up) val=$&vh rise=2 targ v(up) val=$&vh fall=2
    let overlap_ps = upw*1e12
    echo "reset_overlap_ps = $&overlap_ps"
  end
  let k = k + 1
end

* straight-line fit and worst deviation
let n = 9
let sx = n*mean(skews)
let sy = n*mean(charges)
let sxx = n*mean(skews*skews)
let sxy = n*mean(skews*charges)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let dev = abs(charges - (slope*skews + icept))
let worst = vecmax(dev)
let span = abs(slope)*200
let lin_pct = 100*worst/span
let gain_fc_per_ps = slope
let offset_ps = icept/slope
echo "gain_fc_per_ps = $&gain_fc_per_ps"
echo "offset_ps = $&offset_ps"
echo "linearity_pct = $&lin_pct"

* pump match over the vctrl range of lock, at zero skew, in ps of one 10 uA current
alterparam skew = 0
foreach v 0.6 0.8 1.0 1.2
  alterparam vhold = $v
  reset
  tran 2p 66n 0 20p
  let q0 = 1
  meas tran q0 integ i(vctrl) from=45n to=65n
  let err_ps = q0/10e-6*1e12
  echo "zero_skew_error_ps_at_$v = $&err_ps"
end
.endc
.end
