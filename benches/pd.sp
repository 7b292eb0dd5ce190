* Power-down current of the analog core with the clock stopped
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

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Inputs at opposite full-scale levels, so that any switch left on between two pins draws current.
* Each pin has its own source, the outputs an ammeter in series with their load.
vinp srcp 0 0.85
vinn srcn 0 0.35
rinp srcp inp 50
rinn srcn inn 50
vcmsrc srccm 0 0.6
rcm srccm vcm 50

* The chip stops its reference current in power-down; the pin still sees the 1 Meg source resistance.
iiref vref iref 0
rref vref iref 1meg
vref vref 0 {vdd}

* sequencer outputs at their power-down levels, clock stopped low
vpark parksrc 0 {vdd}
vlow lowsrc 0 0
xbpark parksrc 0 0 vbench vbench park sky130_fd_sc_hd__buf_2
xbhold parksrc 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xbrun lowsrc 0 0 vbench vbench run sky130_fd_sc_hd__buf_2
xbreset lowsrc 0 0 vbench vbench amp_reset sky130_fd_sc_hd__buf_2
xbclk lowsrc 0 0 vbench vbench clk_ref sky130_fd_sc_hd__buf_2
xbsel lowsrc 0 0 vbench vbench sel_low sky130_fd_sc_hd__buf_2

xcore inp inn vcm iref outp outn clk_ref park run hold amp_reset
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ vdd 0 skavo_core
voutp outp loadp 0
voutn outn loadn 0
cloadp loadp 0 1.5p
cloadn loadn 0 1.5p

.option trtol=1
.control
set num_threads=1
save i(vdd) i(vinp) i(vinn) i(vcmsrc) i(vref) i(voutp) i(voutn) v(iref) v(xcore.vctrl) v(xcore.vctrlp) v(xcore.xdll.vsw) v(xcore.xarray.vsw)
tran 1n 3u
meas tran idd avg i(vdd) from=2.5u to=3u
meas tran iinp avg i(vinp) from=2.5u to=3u
meas tran iinn avg i(vinn) from=2.5u to=3u
meas tran ivcm avg i(vcmsrc) from=2.5u to=3u
meas tran iiref avg i(vref) from=2.5u to=3u
meas tran ioutp avg i(voutp) from=2.5u to=3u
meas tran ioutn avg i(voutn) from=2.5u to=3u
meas tran vctrl find v(xcore.vctrl) at=3u
meas tran vctrlp find v(xcore.vctrlp) at=3u
meas tran vsw_line find v(xcore.xdll.vsw) at=3u
meas tran vsw_array find v(xcore.xarray.vsw) at=3u
* every pin's current, counted by magnitude so that no path between two pins cancels
let vdd_ua = -idd*1e6
let inp_ua = -iinp*1e6
let inn_ua = -iinn*1e6
let vcm_ua = -ivcm*1e6
let iref_ua = -iiref*1e6
let outp_ua = -ioutp*1e6
let outn_ua = -ioutn*1e6
let analog_ua = abs(vdd_ua) + abs(inp_ua) + abs(inn_ua) + abs(vcm_ua) + abs(iref_ua) + abs(outp_ua) + abs(outn_ua)
echo "vdd_ua = $&vdd_ua"
echo "inp_ua = $&inp_ua"
echo "inn_ua = $&inn_ua"
echo "vcm_ua = $&vcm_ua"
echo "iref_ua = $&iref_ua"
echo "outp_ua = $&outp_ua"
echo "outn_ua = $&outn_ua"
echo "analog_ua = $&analog_ua"
echo "vctrl_parked_v = $&vctrl"
echo "vctrlp_parked_v = $&vctrlp"
echo "vsw_line_off_v = $&vsw_line"
echo "vsw_array_off_v = $&vsw_array"
rusage all
.endc
.end
