pfd_skew: detector and pump net charge against input skew, at the locked control voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_pump.spice
.include build/xschem/skavo_replica.spice
.include build/xschem/skavo_stage.spice
.include spice/skavo_pfd.spice
.param vdd=1.8
.param skew=0 vlock=1.05

vdd vdd 0 {vdd}
vpd pd 0 0

* bias diodes of the fixed interface
iref_n vdd vbn 10u
rref_n vdd vbn 1Meg
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_p vbp 0 10u
rref_p vbp 0 1Meg
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* locked control voltage: four loaded stages on the real replica, the third measured
vlock vctrl 0 {vlock}
Xreplica vctrl pd vctrlp vdd vdd 0 skavo_replica
vstg stgsrc 0 pulse(0 {vdd} 1n 100p 100p 3n 32n)
Xbstg stgsrc 0 0 vdd vdd stgin sky130_fd_sc_hd__buf_2
Xs0 stgin t0 vctrl vctrlp vdd vdd 0 skavo_stage
Xs1 t0 t1 vctrl vctrlp vdd vdd 0 skavo_stage
Xs2 t1 t2 vctrl vctrlp vdd vdd 0 skavo_stage
Xs3 t2 t3 vctrl vctrlp vdd vdd 0 skavo_stage
.subckt tapload t vdd vss
xn1 o1 t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 o1 t vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 o2 t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 o2 t vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw t vss 5f
.ends
xl0 t0 vdd 0 tapload
xl1 t1 vdd 0 tapload
xl2 t2 vdd 0 tapload
xl3 t3 vdd 0 tapload

* ref falls at 10, 30, 50 ns and the first is skipped; fb falls skew after the second and third
vrefsrc refsrc 0 pulse(0 {vdd} 6.9n 100p 100p 3n 20n)
vfbsrc fbsrc 0 pulse(0 {vdd} {26.9n+skew} 100p 100p 3n 20n)
vholdsrc holdsrc 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
Xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
Xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* the pump drives its own loop capacitor, so the charge of a comparison is read as a step of loop
Xpfd ref fb hold vctrl vctrlp pd up upb dn dnb vdd vdd 0 skavo_pfd
Xpump up dn upb dnb pd vbn vbp loop vdd 0 skavo_pump
.ic v(loop)={vlock}

* Charge steps of a few microvolts are read on loop, so the tolerance is tightened here.
.option trtol=1 reltol=1e-4
.control
set num_threads=1

* secant on the falling-edge stage delay towards 1 ns
save v(t1) v(t2)
set vnow = 1.05
set vprev = 1.05
set dprev = 0
let k = 0
while k < 5
  alterparam vlock = $vnow
  reset
  tran 5p 12n
  let vh = v(vdd)[0]/2
  meas tran tf trig v(t1) val=$&vh fall=1 targ v(t2) val=$&vh fall=1
  if k = 0
    let vn = $vnow + 0.03
  else
    let slope = (tf - $dprev)/($vnow - $vprev)
    let vn = $vnow + (1e-9 - tf)/slope
  end
  if vn > v(vdd)[0]
    let vn = v(vdd)[0]
  end
  if vn < 0.6
    let vn = 0.6
  end
  set vprev = $vnow
  set dprev = "$&tf"
  set vnow = "$&vn"
  let k = k + 1
end
alterparam vlock = $vprev
echo "vctrl_lock = $vprev"
destroy all

* skew sweep
save v(loop) v(up) v(dnb)
let skews = vector(9)
let steps = vector(9)
let k = 0
foreach s -100 -75 -50 -25 0 25 50 75 100
  let skewval = $s*1e-12
  alterparam skew = $&skewval
  reset
  tran 2p 66n 0 20p
  let vh = v(vdd)[0]/2
  meas tran va find v(loop) at=45n
  meas tran vb find v(loop) at=65n
  let skews[k] = $s
  let steps[k] = (vb - va)*1e6
  let dv = steps[k]
  echo "step_uv_at_$s = $&dv"
  if $s = 0
    * both pump windows open: up high and dnb low, second comparison
    meas tran uprise when v(up)=$&vh rise=2
    meas tran upfall when v(up)=$&vh fall=2
    meas tran dnopen when v(dnb)=$&vh fall=2
    meas tran dnclose when v(dnb)=$&vh rise=2
    let opened = uprise
    if dnopen > uprise
      let opened = dnopen
    end
    let closed = upfall
    if dnclose < upfall
      let closed = dnclose
    end
    let overlap_ps = (closed - opened)*1e12
    let up_ps = (upfall - uprise)*1e12
    let down_ps = (dnclose - dnopen)*1e12
    echo "reset_overlap_ps = $&overlap_ps"
    echo "up_width_ps = $&up_ps"
    echo "down_width_ps = $&down_ps"
  end
  let k = k + 1
end

* straight-line fit: the skew of zero net charge is the static phase error
let n = 9
let sx = n*mean(skews)
let sy = n*mean(steps)
let sxx = n*mean(skews*skews)
let sxy = n*mean(skews*steps)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let dev = abs(steps - (slope*skews + icept))
let worst = vecmax(dev)
let lin_pct = 100*worst/(abs(slope)*200)
let gain_uv_per_ps = slope
let offset_ps = -icept/slope
let static_error_ps = abs(offset_ps)
echo "gain_uv_per_ps = $&gain_uv_per_ps"
echo "offset_ps = $&offset_ps"
echo "static_error_ps = $&static_error_ps"
echo "linearity_pct = $&lin_pct"
rusage all
.endc
.end
