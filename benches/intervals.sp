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

* settings for checks with --at: start value, line-sum tolerance and step limit
.param vstart=0
.param sum_tol=0.3n
.param tmax=25p
.csparam supply={vdd}
.csparam vstart={vstart}
.csparam sum_tol={sum_tol}
.csparam tmax={tmax}

* Only edge times are measured, so trtol=7 is fine. The step limit is what sets the accuracy: the
* bottom-plate gate falls in about 100 ps, and meas interpolates linearly between points. Bypass stays
* off because it let the operating point stop with every node near vdd/2, buffers included (sf_cold).
.option trtol=7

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
Xline launch tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vctrl vctrlp vsw vdd 0 skavo_line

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

.control
set num_threads=1
save v(tap0) v(tap1) v(tap16) v(tap32) v(xc1.bp) v(xc2.bp) v(xc3.bp) v(xc4.bp) v(xc5.bp) v(xc6.bp) v(xc7.bp) v(xc8.bp) v(xc9.bp) v(xc10.bp) v(xc11.bp) v(xc12.bp) v(xc13.bp) v(xc14.bp) v(xc15.bp) v(xc16.bp) v(xc17.bp) v(xc18.bp) v(xc19.bp) v(xc20.bp) v(xc21.bp) v(xc22.bp) v(xc23.bp) v(xc24.bp) v(xc25.bp) v(xc26.bp) v(xc27.bp) v(xc28.bp) v(xc29.bp) v(xc30.bp) v(xc31.bp) v(xc32.bp)

* starting vctrl and delay gain, from nominal runs at each corner
* The deck knows the supply and the temperature but not the process. ss_cold (lock 1.093 V) and
* sf_cold (1.008 V) share 1.62 V and -20 C, so they start halfway with a coarse search pass, and the
* step from there takes the chord slope towards the corner on the side that the line sum shows
* (-100 ns/V towards ss_cold, -86 ns/V towards sf_cold). --at vstart=V starts a fine pass at V instead.
let tnow = 27
if $?temp
  let tnow = $temp
end
let vnow = 1.0265
let kd = -122n
let search = 0
if supply > 1.9
  let vnow = 1.022
  let kd = -103n
end
if supply < 1.7
  let vnow = 1.060
  let kd = -76n
  if tnow < 0
    let vnow = 1.05
    let search = 1
  end
end
if vstart > 0
  let vnow = vstart
  let search = 0
end

* open-loop passes
* A fine pass whose line sum is within sum_tol of 32 ns is scaled to 32 ns. Otherwise one Newton step
* on the delay gain sets the second and last pass, which must then be within sum_tol, or the figures
* fail. The scaled spread of a tt sample moved by 1.1% to 2% for each 1% of line sum, so 0.3 ns keeps
* the scaling within about 2%. The search pass uses a 100 ps step, which finds the line sum within
* 0.05 ns but puts the sampling instants up to 15 ps off.
let vh = supply/2
let pass = 0
let vused = vector(2)
let sums = vector(2)
let fine = 1 - search
while pass < 2
  alter vctrl dc = $&vnow
  if fine > 0
    tran 5p 40n 0 $&tmax
  else
    tran 5p 46n 0 100p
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
  echo "pass $&pass fine $&fine vctrl $&vnow sum_ns $&sum_ns"
  if pass > 0 | (fine > 0 & t32 > 0 & abs(sum - 32n) < sum_tol)
    break
  end
  if search > 0
    let kd = -86n
    if sum > 32n
      let kd = -100n
    end
  end
  let vnow = vnow - (sum - 32n)/kd
  let fine = 1
  let pass = pass + 1
end
let passes = pass + 1
let kd_ns_per_v = 0
if pass > 0
  let kd_ns_per_v = (sums[1] - sums[0])/(vused[1] - vused[0])*1e9
end
let line_sum_ns = sum*1e9
echo "vctrl_v = $&vnow"
echo "line_sum_ns = $&line_sum_ns"
echo "passes = $&passes"
echo "kd_ns_per_v = $&kd_ns_per_v"
rusage all

* sampling instants at each cell's bottom-plate switch gate
let bad = 0
if t0 < 0 | t32 < 0 | abs(sum - 32n) > sum_tol
  let bad = 1
end
let inst = vector(33)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let tb = -1
  meas tran tb when v(xc{$k}.bp)=$&vh fall=1
  if tb < 0
    let bad = bad + 1
  end
  let inst[$k - 1] = tb
end

* intervals scaled to the 32 ns line sum; the 32nd closes the window on the next pulse's first cell
let inst[32] = inst[0] + sum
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

* pulse widths at the first and last taps
let r1 = -1
let f1 = -1
let r32 = -1
let f32 = -1
meas tran r1 when v(tap1)=$&vh rise=1
meas tran f1 when v(tap1)=$&vh fall=1
meas tran r32 when v(tap32)=$&vh rise=1
meas tran f32 when v(tap32)=$&vh fall=1
let ratio = (f32 - r32)/(f1 - r1)
let w1 = (f1 - r1)*1e9
if r1 < 0 | f1 < 0 | r32 < 0 | f32 < 0 | bad > 0
  let ratio = 0
end
echo "width_ratio = $&ratio"
echo "width_tap1_ns = $&w1"
.endc
.end
