* Whole macro with the loop started at lock: 62.5 MHz sine capture and readout of the 32 cells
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
.model skavo_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_seq.vvp"]

* The sequencer leaves reset at once with a short wake count and vctrl starts at the corner's lock,
* so the loop only trims it before the capture. The deck tells the process corners apart by the
* kit's n+ junction capacitance, the one process parameter that differs at all five.
* The trigger is already high when ready rises (69 ns) and stays high, so the sequencer stops the
* line at the next edge: the line launches at the reference edges from 5 to 101 ns, and the array
* holds the pulse launched at 101 ns.
.param fin=62.5e6 amp=0.25
.param trig_at=20n hold_from=172n
.param cj={sw_nsd_pw_cj}
.param vlock={cj > 1.6e-3 ? 1.0605 : (cj > 1.45e-3 ? 1.092 : (cj > 1.2e-3 ? 1.0266 : (cj > 1.08e-3 ? 1.0225 : 1.007)))}

* supplies: the macro on vdd, bench drivers on vbench
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Full-scale differential sine around 0.6 V, 50 ohm each side. It stops moving once the window has
* been written, so that the readout's time step is set by the readout alone.
bsp srcp 0 v=0.6+amp*sin(2*pi*fin*min(time, hold_from)+pi/6)
bsn srcn 0 v=0.6-amp*sin(2*pi*fin*min(time, hold_from)+pi/6)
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
vpd pdsrc 0 0
vtrig trigsrc 0 pwl(0 0 {trig_at} 0 {trig_at+100p} {vdd})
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

.ic v(xskavo.xcore.vctrl)={vlock}
* The sequencer leaves reset before its first edge here, so the detector's flip-flops are reset in the
* operating point, as park would have done.
.ic v(xskavo.xcore.xdll.xpfd.holdb)=0

.option trtol=1
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(valid) v(ready) i(vdd) v(xskavo.xcore.tap32) v(xskavo.xcore.vctrl)
* The run ends 2 ns after the SAR's last sample, as the line resumes.
tran 1n 4232n 0 4n
rusage all
let vh = v(vdd)[0]/2
let outd = v(outp) - v(outn)

* the SAR samples on the falling edge of valid
let k = 1
while k <= 32
  meas tran sample find outd when v(valid)=$&vh fall=$&k
  echo "cell_sample = $&sample"
  let k = k + 1
end

* supply power while running (two periods from ready, writing every period) and while reading out
meas tran tready when v(ready)=$&vh rise=1
meas tran tread when v(valid)=$&vh rise=1
meas tran tlast when v(valid)=$&vh fall=32
let run_to = tready + 64n
meas tran irun avg i(vdd) from=$&tready to=$&run_to
meas tran iread avg i(vdd) from=$&tread to=$&tlast
let prun = -irun*v(vdd)[0]*1e3
let pread = -iread*v(vdd)[0]*1e3
echo "power_run_mw = $&prun"
echo "power_read_mw = $&pread"
meas tran vctrl_ready find v(xskavo.xcore.vctrl) at=$&tready
echo "vctrl_ready_v = $&vctrl_ready"
.endc
.end
