* Whole macro at typical from power-down release: a pulse capture and a 62.5 MHz sine capture, each read out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_stage.spice
.include build/xschem/skavo_replica.spice
.include build/xschem/skavo_pump.spice
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include spice/skavo_rail.spice
.include spice/skavo_pfd.spice
.include spice/skavo_launcher.spice
.include spice/skavo_line.spice
.include spice/skavo_dll.spice
.include spice/skavo_drivers.spice
.include spice/skavo_store.spice
.include spice/skavo_array.spice
.include spice/skavo_core.spice
.include spice/skavo.spice
.model skavo_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/skavo_seq_cosim.vvp"]

* Power-down is released at 200 ns, ready follows after the full wake count at about 2.2 us, and the
* first trigger captures a shaped pulse. The second trigger, 16 periods after the first readout,
* captures the sine. The pulse is timed into the first capture window, which the sequencer fixes.
.param pd_at=20n release=200n trig1=2250n trig2=7000n
.param pulse_at=2349n tau=3n peak=0.225
.param fin=62.5e6 amp=0.25 sine_from=6500n hold_from=7200n
.csparam release={release} trig1={trig1} trig2={trig2}

* supplies: the macro on vdd, bench drivers on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Differential input around 0.6 V, 50 ohm each side: an RC-CR shaped pulse peaking at 0.45 V
* differential, then the full-scale sine, which stops moving once its window has been written.
bdiff diff 0 v=time < sine_from ? peak*max(time-pulse_at, 0)/tau*exp(1-max(time-pulse_at, 0)/tau) : amp*sin(2*pi*fin*min(time, hold_from)+pi/6)
bsp srcp 0 v=0.6+v(diff)
bsn srcn 0 v=0.6-v(diff)
rsp srcp inp 50
rsn srcn inn 50
vcmsrc srccm 0 0.6
rcm srccm vcm 50

* reference current with its 1 Meg source resistance
iiref vdd iref 10u
rref vdd iref 1meg

* logic inputs through kit buffers at the bench supply
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 15.9n 32n)
vrst rstsrc 0 {vdd}
vpd pdsrc 0 pwl(0 0 {pd_at} 0 {pd_at+100p} {vdd} {release} {vdd} {release+100p} 0)
vtrig trigsrc 0 pwl(0 0 {trig1} 0 {trig1+100p} {vdd} {trig1+40n} {vdd} {trig1+40.1n} 0
+ {trig2} 0 {trig2+100p} {vdd} {trig2+40n} {vdd} {trig2+40.1n} 0)
xbclk clksrc 0 0 vbench vbench clk_ref sky130_fd_sc_hd__buf_2
xbrst rstsrc 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbpd pdsrc 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbtrig trigsrc 0 0 vbench vbench trigger sky130_fd_sc_hd__buf_2

xskavo vdd 0 inp inn vcm iref outp outn clk_ref rst_n pd trigger ready valid
+ cell4 cell3 cell2 cell1 cell0 skavo

* SAR sampling capacitor on each output, logic pins into kit buffers
cloadp outp 0 1.5p
cloadn outn 0 1.5p
xlready ready 0 0 vbench vbench ready_l sky130_fd_sc_hd__buf_2
xlvalid valid 0 0 vbench vbench valid_l sky130_fd_sc_hd__buf_2

* With pd high from the start the operating point did not converge (gmin and source stepping, then
* the transient operating point), so the deck starts running from the lock value, as the macro bench
* does, and asserts pd at 20 ns. The loop then parks and the rails switch off before the release.
.ic v(xskavo.xcore.vctrl)=1.0266
.ic v(xskavo.xcore.xdll.xpfd.holdb)=0

.option trtol=1
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(valid) v(ready) v(diff) v(xskavo.xcore.tap1) v(xskavo.xcore.tap32)
+ v(xskavo.xcore.vctrl)
tran 1n 11.25u 0 4n
rusage all
let vh = v(vdd)[0]/2
let outd = v(outp) - v(outn)

* the SAR samples on the falling edge of valid: 32 cells of each capture
let k = 1
while k <= 64
  meas tran sample find outd when v(valid)=$&vh fall=$&k
  if k <= 32
    echo "pulse_sample = $&sample"
  else
    echo "sine_sample = $&sample"
  end
  let k = k + 1
end

* the instants of each window from the last write pulse at taps 1 and 32 before each readout
let n = 1
while n <= 2
  if n = 1
    let from = trig1
  else
    let from = trig2
  end
  let to = from + 150n
  meas tran t1 when v(xskavo.xcore.tap1)=$&vh fall=last from=$&from to=$&to
  meas tran t32 when v(xskavo.xcore.tap32)=$&vh fall=last from=$&from to=$&to
  let step = (t32 - t1)/31
  let t = t1 - step
  while t < t32 + 1.5*step
    meas tran vin find v(diff) at=$&t
    let tns = t*1e9
    if n = 1
      echo "pulse_input $&tns $&vin"
    else
      echo "sine_input $&tns $&vin"
    end
    let t = t + step/4
  end
  let t1ns = t1*1e9
  let stepps = step*1e12
  echo "window_start_ns = $&t1ns"
  echo "window_step_ps = $&stepps"
  let n = n + 1
end

meas tran tready when v(ready)=$&vh rise=1
let wake = (tready - release)*1e9
echo "ready_after_release_ns = $&wake"
.endc
.end
