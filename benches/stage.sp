* skavo_stage: rise minus fall of one stage with real loads, at its 1 ns point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_stage.spice

.param vc=1.1

vdd vdd 0 {vdd}
vc vctrl 0 {vc}

* bench replica for vctrlp, same devices as the starve pair
xrn vctrlp vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp vctrlp vctrlp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cdec vctrlp vdd 1p

* pulse source through a kit buffer and 50 ohm
vin src 0 pulse(0 {vdd} 1n 100p 100p 3n 32n)
rin src srcr 50
xbuf srcr 0 0 vdd vdd drv sky130_fd_sc_hd__buf_2

* two stages shape the edges, the third is measured, the fourth is its load
x0 drv t0 vctrl vctrlp vdd vdd 0 skavo_stage
x1 t0 t1 vctrl vctrlp vdd vdd 0 skavo_stage
xdut t1 t2 vctrl vctrlp vdd vdd 0 skavo_stage
x3 t2 t3 vctrl vctrlp vdd vdd 0 skavo_stage
x4 t3 t4 vctrl vctrlp vdd vdd 0 skavo_stage

* tap loads: cell driver input, detector buffer input or dummy, 5 fF wire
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
xl4 t4 vdd 0 tapload

.option trtol=1
.control
set num_threads=1
set vnow = 1.1
set vprev = 1.1
set dprev = 0
let k = 0
* secant on the falling-edge stage delay towards 1 ns
while k < 6
  alterparam vc = $vnow
  reset
  tran 5p 12n
  let vh = v(vdd)[0]/2
  meas tran tf trig v(t1) val=$&vh fall=1 targ v(t2) val=$&vh fall=1
  if k = 0
    let vn = $vnow + 0.05
  else
    * a converged search stops moving, which would leave the slope 0/0
    let dv = $vnow - $vprev
    let vn = $vnow
    if abs(dv) > 1e-6
      let slope = (tf - $dprev)/dv
      let vn = $vnow + (1e-9 - tf)/slope
    end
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
alterparam vc = $vprev
reset
tran 5p 12n
let vh = v(vdd)[0]/2
meas tran tf trig v(t1) val=$&vh fall=1 targ v(t2) val=$&vh fall=1
meas tran tr trig v(t1) val=$&vh rise=1 targ v(t2) val=$&vh rise=1
meas tran smid trig v(xdut.mid) val=1.2 fall=1 targ v(xdut.mid) val=0.6 fall=1
meas tran sout trig v(t2) val=1.2 fall=1 targ v(t2) val=0.6 fall=1
meas tran w1 trig v(t1) val=$&vh rise=1 targ v(t1) val=$&vh fall=1
meas tran w3 trig v(t3) val=$&vh rise=1 targ v(t3) val=$&vh fall=1
let stage_ns = tf*1e9
let risefall_ps = (tr - tf)*1e12
let load_ratio = sout/smid
let shrink_ps = (w1 - w3)/2*1e12
echo "stage_ns = $&stage_ns"
echo "vctrl_v = $vprev"
echo "risefall_ps = $&risefall_ps"
echo "shrink_ps = $&shrink_ps"
echo "load_ratio = $&load_ratio"
.endc
.end
