wake: DLL lock from power-down release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_pump.spice
.include build/xschem/skavo_replica.spice
.include build/xschem/skavo_stage.spice
.include spice/skavo_rail.spice
.include spice/skavo_pfd.spice
.include spice/skavo_launcher.spice
.include spice/skavo_line.spice
.include spice/skavo_dll.spice
.param vdd=1.8

* maximum time step, halved once with --at to check the figure against it
.param tmax=25p
.csparam tmax={tmax}

vdd vdd 0 {vdd}

* reference current: the datasheet's 10 uA from a pfet mirror on the macro's supply, fed by a 10 uA
* sink, so the pin cannot rise above vdd (an ideal source with 1 Mohm to vdd gave 11.24 uA at ff_hot)
isink mirror 0 10u
XMmird mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmir irefm mirror vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
virefm irefm iref 0
Xbias iref pd vbn vbp vdd 0 skavo_bias

* clk_ref rises at 10 ns + k 32 ns; pd falls at 20 ns; run and hold move 1 ns after the edge at 42 ns
vclksrc clksrc 0 pulse(0 {vdd} 10n 100p 100p 15.9n 32n)
vpdsrc pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vrunsrc runsrc 0 pwl(0 0 43n 0 43.1n {vdd})
vholdsrc holdsrc 0 pwl(0 {vdd} 43n {vdd} 43.1n 0)
Xbclk clksrc 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
Xbpd pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xbrun runsrc 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
Xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

Xdll clk_ref run hold pd vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 vctrl vctrlp vdd 0 skavo_dll

* cell stand-ins: tap inverter into 20 fF
.subckt cellload tap vdd vss
XMn y tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp y tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cy y vss 20f
.ends
Xc1 tap1 vdd 0 cellload
Xc2 tap2 vdd 0 cellload
Xc3 tap3 vdd 0 cellload
Xc4 tap4 vdd 0 cellload
Xc5 tap5 vdd 0 cellload
Xc6 tap6 vdd 0 cellload
Xc7 tap7 vdd 0 cellload
Xc8 tap8 vdd 0 cellload
Xc9 tap9 vdd 0 cellload
Xc10 tap10 vdd 0 cellload
Xc11 tap11 vdd 0 cellload
Xc12 tap12 vdd 0 cellload
Xc13 tap13 vdd 0 cellload
Xc14 tap14 vdd 0 cellload
Xc15 tap15 vdd 0 cellload
Xc16 tap16 vdd 0 cellload
Xc17 tap17 vdd 0 cellload
Xc18 tap18 vdd 0 cellload
Xc19 tap19 vdd 0 cellload
Xc20 tap20 vdd 0 cellload
Xc21 tap21 vdd 0 cellload
Xc22 tap22 vdd 0 cellload
Xc23 tap23 vdd 0 cellload
Xc24 tap24 vdd 0 cellload
Xc25 tap25 vdd 0 cellload
Xc26 tap26 vdd 0 cellload
Xc27 tap27 vdd 0 cellload
Xc28 tap28 vdd 0 cellload
Xc29 tap29 vdd 0 cellload
Xc30 tap30 vdd 0 cellload
Xc31 tap31 vdd 0 cellload
Xc32 tap32 vdd 0 cellload
Xc33 tap33 vdd 0 cellload
Xc34 tap34 vdd 0 cellload

* The loop capacitor holds charge, so bypass stays off. Tried with trtol=7, it moved the figure from
* 5 to 66 ps at tt and from 49 to 237 ps at ff_hot. The loop settles where a few tenths of a
* femtocoulomb balance each period, so the Newton tolerance is tightened too: at the project's
* reltol=2e-3 the ff_hot figure read 24.1, 20.2 and 29.6 ps at 25, 12.5 and 6.25 ps steps, each steady
* from period to period; at reltol=1e-4 it reads 17.8, 17.6 and 17.0 ps.
.option trtol=1 reltol=1e-4
.control
set num_threads=1
save vdd xdll.tap0 tap32 vctrl xdll.vsw xdll.launch i(virefm)
* The step limit keeps the edge times steady. At the default step the error wandered by about 40 ps
* rms from period to period at tt; at 25 ps it was the same in every period. ngspice takes the step
* limit from the analysis line and keeps it through a stop and resume, so it holds for the whole run.
tran 1n 2.12u 0 $&tmax
let vh = v(vdd)[0]/2
let release = 20n

* error of each period: tap 32 of pulse n against tap 0 of pulse n+1
* Edges are counted from 60 ns, after run rises and before the first launch at 74 ns; pulse 63's tap 0
* edge is the last one inside the run.
let nmax = 62
let err = vector(nmax)
let tref = vector(nmax)
let count = 0
* meas interpolates linearly and keeps about 1 ps at 2 us, so each crossing is refined on the cubic
* through the two points on either side of its estimate.
let n = 1
let edge = vector(2)
let y32 = v(tap32) - vh
let y0 = v(xdll.tap0) - vh
while n <= nmax
  meas tran t32 when v(tap32)=$&vh fall=$&n td=60n
  let m = n + 1
  meas tran t0 when v(xdll.tap0)=$&vh fall=$&m td=60n
  let edge[0] = t32
  let edge[1] = t0
  let j = 0
  while j < 2
    let y = y32
    if j > 0
      let y = y0
    end
    let i = floor(mean(time lt edge[j])*length(time) - 0.5)
    let ta = time[i-1]
    let tb = time[i]
    let tc = time[i+1]
    let td = time[i+2]
    let ya = y[i-1]
    let yb = y[i]
    let yc = y[i+1]
    let yd = y[i+2]
    let lo = tb
    let hi = tc
    let k = 0
    while k < 20
      let t = (lo + hi)/2
      let p = ya*(t-tb)*(t-tc)*(t-td)/((ta-tb)*(ta-tc)*(ta-td)) + yb*(t-ta)*(t-tc)*(t-td)/((tb-ta)*(tb-tc)*(tb-td)) + yc*(t-ta)*(t-tb)*(t-td)/((tc-ta)*(tc-tb)*(tc-td)) + yd*(t-ta)*(t-tb)*(t-tc)/((td-ta)*(td-tb)*(td-tc))
      if p > 0
        let lo = t
      else
        let hi = t
      end
      let k = k + 1
    end
    let edge[j] = (lo + hi)/2
    let j = j + 1
  end
  let err[count] = (edge[0] - edge[1])*1e12
  let tref[count] = edge[1]
  let count = count + 1
  let n = n + 1
end

* worst error from 1.6 us after release, and the period after which it stays under 50 ps
let worst = 0
let settled = -1
let k = 0
while k < count
  if tref[k] > release + 1.6u
    if abs(err[k]) > worst
      let worst = abs(err[k])
    end
  end
  if abs(err[k]) > 50
    let settled = -1
  else
    if settled < 0
      let settled = ceil((tref[k] - release)/32n)
    end
  end
  let k = k + 1
end
echo "lock_error_ps = $&worst"

* switched rail at the first launch after release
let tlaunch = -1
let vsw_launch = -1
meas tran tlaunch when v(xdll.launch)=$&vh rise=1
if tlaunch > release
  meas tran vsw_launch find v(xdll.vsw) at=$&tlaunch
end
let tlaunch_ns = tlaunch*1e9
echo "first_launch_ns = $&tlaunch_ns"
echo "vsw_first_launch_v = $&vsw_launch"
echo "lock_period = $&settled"

* g from the error ratio at the first period within 400 ps of the final error, about that error
let efinal = err[count-1]
let g = -1
let k = 0
while k < count - 1
  let dist = abs(err[k] - efinal)
  if dist < 400
    if dist > 100
      let g = 1 - (err[k+1] - efinal)/(err[k] - efinal)
      break
    end
  end
  let k = k + 1
end
echo "g = $&g"
* current into the iref pin over the last reference period
let tend = time[length(time)-1]
let tlast = tend - 32n
meas tran iref_avg avg i(virefm) from=$&tlast to=$&tend
let iref_ua = iref_avg*1e6
echo "iref_ua = $&iref_ua"
let vfinal = v(vctrl)[length(v(vctrl))-1]
echo "vctrl_final = $&vfinal"
let k = 0
while k < count
  let e = err[k]
  let tt = tref[k]*1e9
  echo "period_error $&tt $&e"
  let k = k + 1
end
rusage all
.endc
.end
