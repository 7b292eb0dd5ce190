intervals: sampling intervals of the line on a held vctrl, one open-loop pulse
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_stage.spice
.include build/xschem/skavo_replica.spice
.include build/xschem/skavo_cell.spice
.include spice/skavo_rail.spice
.include spice/skavo_pfd.spice
.include spice/skavo_launcher.spice
.include spice/skavo_line.spice
.param vdd=1.8

* start value and delay gain at each corner's lock, told apart by the n+ junction capacitance (fs,
* ss, tt, ff, sf from the largest down), from nominal runs of this bench
.param cj={sw_nsd_pw_cj}
.param vlock={cj > 1.6e-3 ? 1.0614 : (cj > 1.45e-3 ? 1.0930 : (cj > 1.2e-3 ? 1.0269 : (cj > 1.08e-3 ? 1.0221 : 1.0084)))}
.param kdelay={cj > 1.6e-3 ? -76e-9 : (cj > 1.45e-3 ? -100e-9 : (cj > 1.2e-3 ? -122e-9 : (cj > 1.08e-3 ? -103e-9 : -86e-9)))}

* settings for checks with --at: start value, line-sum tolerance, step limit and solver tolerances
* (reltol=0 keeps the configuration's)
.param vstart=0
.param sum_tol=0.3n
.param tmax=33.33p
.param reltol=0
.param trtol=7
.param bypass=1
.csparam supply={vdd}
.csparam vlock={vlock}
.csparam kdelay={kdelay}
.csparam vstart={vstart}
.csparam sum_tol={sum_tol}
.csparam tmax={tmax}
.csparam reltol={reltol}
.csparam trtol={trtol}
.csparam bypass={bypass}

vdd vdd 0 {vdd}
vctrl vctrl 0 1
vpd pd 0 0
Xrail_line pd vsw vdd 0 skavo_rail_line
Xrail_array pd vswa vdd 0 skavo_rail_array
Xreplica vctrl pd vctrlp vsw vdd 0 skavo_replica

* inputs at the common mode through 50 ohm
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 50
rinp vcmsrc inp 50
rinn vcmsrc inn 50
rbus vcm bus 50

* one launch: clk_ref falls at 0.2 ns to retime run, rises once at 1.3 ns and stays high
vclksrc clksrc 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1.3n 0 1.4n {vdd})
vrunsrc runsrc 0 {vdd}
vholdsrc holdsrc 0 {vdd}
Xbclk clksrc 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
Xbrun runsrc 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
Xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

Xlauncher clk_ref run pd vctrl vctrlp launch vsw vdd 0 skavo_launcher
Xline launch tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 vctrl vctrlp vsw vdd 0 skavo_line

* detector in reset, kept for its input load on taps 0 and 32
Xpfd tap0 tap32 hold vctrl vctrlp pd up upb dn dnb vsw vdd 0 skavo_pfd

* The launcher's fire flip-flop is cleared through its own replica stages. The operating point can
* settle halfway round that loop (fire and endb near vdd/2), and holding fire low alone leaves the
* flip-flop's master latch set, which launches at 0 ns instead of on the clock. So the operating point
* holds endb low, which resets the flip-flop, and endb is released as soon as the pass starts.
.ic v(xlauncher.endb)=0

* cells, whose write drivers load the taps
Xc1 tap1 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc2 tap2 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc3 tap3 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc4 tap4 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc5 tap5 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc6 tap6 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc7 tap7 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc8 tap8 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc9 tap9 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc10 tap10 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc11 tap11 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc12 tap12 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc13 tap13 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc14 tap14 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc15 tap15 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc16 tap16 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc17 tap17 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc18 tap18 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc19 tap19 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc20 tap20 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc21 tap21 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc22 tap22 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc23 tap23 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc24 tap24 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc25 tap25 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc26 tap26 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc27 tap27 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc28 tap28 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc29 tap29 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc30 tap30 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc31 tap31 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc32 tap32 inp inn vcm 0 vdd bus bus bus bus pd vswa vdd 0 skavo_cell
Xc33 tap33 inp inn vcm 0 vdd vcm vcm vcm vcm pd vswa vdd 0 skavo_cell
Xc34 tap34 inp inn vcm 0 vdd vcm vcm vcm vcm pd vswa vdd 0 skavo_cell

.tran 5p 39n 0 {tmax}
.control
set num_threads=1
save v(tap0) v(tap1) v(tap16) v(tap32) v(xlauncher.fire) v(xc1.bp) v(xc2.bp) v(xc3.bp) v(xc4.bp) v(xc5.bp) v(xc6.bp) v(xc7.bp) v(xc8.bp) v(xc9.bp) v(xc10.bp) v(xc11.bp) v(xc12.bp) v(xc13.bp) v(xc14.bp) v(xc15.bp) v(xc16.bp) v(xc17.bp) v(xc18.bp) v(xc19.bp) v(xc20.bp) v(xc21.bp) v(xc22.bp) v(xc23.bp) v(xc24.bp) v(xc25.bp) v(xc26.bp) v(xc27.bp) v(xc28.bp) v(xc29.bp) v(xc30.bp) v(xc31.bp) v(xc32.bp)

* Only edge times are measured, so bypass and trtol=7 are allowed. The step limit sets the accuracy,
* because every point sits on its grid (a thirtieth of the 1 ns interval). Against reltol=1e-4 with a
* 5 ps step, a 40 ps grid moved the spread of tt samples by up to 8 ps^2 and a 50 ps grid put the
* nominal intervals 1.3 ps rms off.
option trtol=$&trtol
if reltol > 0
  option reltol=$&reltol
end

* Bypass let the operating point stop with every node near vdd/2 in some sf_cold and ss_cold samples,
* so each pass solves it without bypass, pauses at the clock's first edge and resumes with bypass.
* Options changed in a pause reach the run only on the deck's own .tran line, started by run.
stop when time = 0.2n

* open-loop passes
* A pass whose line sum is within sum_tol of 32 ns is scaled to 32 ns. Otherwise one Newton step on
* the corner's delay gain sets the second and last pass, which must then be within sum_tol, or the
* figures fail. The scaled spread of a tt sample moved by 1.1% to 2% for each 1% of line sum, so
* 0.3 ns keeps the scaling within about 2%. A pass ends at 39 ns, about 0.5 ns after the last cell's
* gate falls at the slowest corner.
let vh = supply/2
let vnow = vlock
if vstart > 0
  let vnow = vstart
end
let pass = 0
let vused = vector(2)
let sums = vector(2)
let bad = 0
while pass < 2
  alter vctrl dc = $&vnow
  option bypass=0
  run
  option bypass=$&bypass
  resume
  foreach node tap0 tap16 tap32 xlauncher.fire xc1.bp xc32.bp
    let v0 = v({$node})[0]
    if v0 > 0.1*supply & v0 < 0.9*supply
      echo "operating point of $node off the rails: $&v0"
      let bad = bad + 1
    end
  end
  let t0 = -1
  let t16 = -1
  let t32 = -1
  meas tran t0 when v(tap0)=$&vh fall=1
  meas tran t16 when v(tap16)=$&vh fall=1
  let sum = 2*(t16 - t0)
  let last = length(v(tap32)) - 1
  if vecmax(v(tap32)) > vh & v(tap32)[last] < vh
    meas tran t32 when v(tap32)=$&vh fall=1
    let sum = t32 - t0
  end
  let vused[pass] = vnow
  let sums[pass] = sum
  let sum_ns = sum*1e9
  echo "pass $&pass vctrl $&vnow sum_ns $&sum_ns"
  if pass > 0 | (t0 > 0 & t32 > 0 & abs(sum - 32n) < sum_tol)
    break
  end
  let vnow = vnow - (sum - 32n)/kdelay
  let pass = pass + 1
end
let passes = pass + 1
let kd_ns_per_v = 0
if pass > 0
  let kd_ns_per_v = (sums[1] - sums[0])/(vused[1] - vused[0])*1e9
end


* edge times
* meas interpolates linearly between points 33 ps apart, so each crossing is refined on the cubic
* through the two points either side of meas's estimate. The cell gates and taps 0, 16, 32 and 1 fall
* first, then taps 1 and 32 rise.
let edges = vector(38)
let n = 0
set edge = fall
let dir = 1
foreach node xc1.bp xc2.bp xc3.bp xc4.bp xc5.bp xc6.bp xc7.bp xc8.bp xc9.bp xc10.bp xc11.bp xc12.bp xc13.bp xc14.bp xc15.bp xc16.bp xc17.bp xc18.bp xc19.bp xc20.bp xc21.bp xc22.bp xc23.bp xc24.bp xc25.bp xc26.bp xc27.bp xc28.bp xc29.bp xc30.bp xc31.bp xc32.bp tap0 tap16 tap32 tap1 tap1 tap32
  if n = 36
    set edge = rise
    let dir = -1
  end
  let tl = -1
  meas tran tl when v({$node})=$&vh $edge=1
  let tc = tl
  let i = floor(mean(time lt tl)*length(time) - 0.5)
  if tl > 0 & i > 0 & i < length(time) - 2
    let y = dir*(v({$node}) - vh)
    let ta = time[i-1]
    let tb = time[i]
    let tcc = time[i+1]
    let td = time[i+2]
    let ya = y[i-1]
    let yb = y[i]
    let yc = y[i+1]
    let yd = y[i+2]
    let lo = tb
    let hi = tcc
    let k = 0
    while k < 20
      let t = (lo + hi)/2
      let p = ya*(t-tb)*(t-tcc)*(t-td)/((ta-tb)*(ta-tcc)*(ta-td)) + yb*(t-ta)*(t-tcc)*(t-td)/((tb-ta)*(tb-tcc)*(tb-td)) + yc*(t-ta)*(t-tb)*(t-td)/((tcc-ta)*(tcc-tb)*(tcc-td)) + yd*(t-ta)*(t-tb)*(t-tcc)/((td-ta)*(td-tb)*(td-tcc))
      if p > 0
        let lo = t
      else
        let hi = t
      end
      let k = k + 1
    end
    let tc = (lo + hi)/2
  else
    let bad = bad + 1
  end
  let edges[n] = tc
  let n = n + 1
end

* sampling instants at each cell's bottom-plate switch gate, scaled to the 32 ns line sum; the 32nd
* interval closes the window on the next pulse's first cell
let sum = edges[34] - edges[32]
let line_sum_ns = sum*1e9
if abs(sum - 32n) > sum_tol
  let bad = bad + 1
end
echo "vctrl_v = $&vnow"
echo "line_sum_ns = $&line_sum_ns"
echo "passes = $&passes"
echo "kd_ns_per_v = $&kd_ns_per_v"
let inst = vector(33)
let k = 0
while k < 32
  let inst[k] = edges[k]
  let k = k + 1
end
let inst[32] = edges[0] + sum
let scale = 32n/sum
let ivals = (inst[1,32] - inst[0,31])*scale*1e12
let mean_ps = mean(ivals)
let spread = mean((ivals - mean_ps)*(ivals - mean_ps))
let imax = vecmax(ivals)
let imin = vecmin(ivals)
if bad > 0
  let spread = 1e9
end
echo "spread_ms_ps2 = $&spread"
echo "interval_max_ps = $&imax"
echo "interval_min_ps = $&imin"

* write-pulse widths at the first and last taps
let w1 = (edges[35] - edges[36])*1e9
let w32 = (edges[34] - edges[37])*1e9
let ratio = w32/w1
if bad > 0
  let ratio = 0
  let w1 = 0
  let w32 = 0
end
echo "width_ratio = $&ratio"
echo "width_tap1_ns = $&w1"
echo "width_tap32_ns = $&w32"
rusage all
.endc
.end
