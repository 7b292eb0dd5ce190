* Readout from a cold power-up: supply ramp with park held, the sequencer's wake, the first read
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_replica.spice
.include spice/skavo_rail.spice
.include spice/skavo_drivers.spice
.include spice/skavo_store.spice
.include spice/skavo_array.spice

* timing
* The supply ramps over 10 us and park falls 200 ns later (e0). As in the sequencer, amp_reset rises
* at the next reference edge (e1) and stays high through the wake and cell 1's reset period, which
* ends at e64. Cell 1 is read for three periods and the SAR samples at e67, where cell 2's reset
* begins. The selects change in the middle of each reset period.
.param tramp=10u period=32n
.param e0={tramp+200n} e1={e0+period} e61={e0+61*period} e63={e0+63*period} e64={e0+64*period}
.param e65={e0+65*period} e67={e0+67*period} e68={e0+68*period}
.csparam e0={e0} e64={e64} e65={e65} e67={e67} e68={e68}

* corners, told apart by the kit's n+ junction capacitance as in the macro bench
.param cj={sw_nsd_pw_cj}
.param corner={cj > 1.6e-3 ? 5 : (cj > 1.45e-3 ? 2 : (cj > 1.2e-3 ? 1 : (cj > 1.08e-3 ? 3 : 4)))}
.param vlock={corner == 1 ? 1.0266 : (corner == 2 ? 1.092 : (corner == 3 ? 1.0225 : (corner == 4 ? 1.007 : 1.0605)))}

* supply ramp from 0 V; the reference sink runs from a bench supply that is already up
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbench vbench 0 {vdd}

* Inputs at opposite full scale through 100 ohm from the start, as the datasheet allows in power-down
vinp srcp 0 0.85
vinn srcn 0 0.35
rinp srcp inp 100
rinn srcn inn 100
vcmsrc srccm 0 0.6
rcm srccm vcm 100

* reference current: a pfet mirror on the macro's supply, fed by an nfet sink
ibias vbench sinkg 10u
XMsinkd sinkg sinkg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink mirror sinkg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmird mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmir iref mirror vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sequencer outputs through its kit buffers on the macro's supply, so park follows the ramp
vpark parksrc 0 pwl(0 0 {tramp} {vdd} {e0} {vdd} {e0+50p} 0)
vreset resetsrc 0 pwl(0 0 {e1} 0 {e1+50p} {vdd} {e64} {vdd} {e64+50p} 0 {e67} 0 {e67+50p} {vdd})
vsel1 sel1src 0 pwl(0 0 {e63+16n} 0 {e63+16.05n} {vdd} {e67+16n} {vdd} {e67+16.05n} 0)
vlow lowsrc 0 0
xbpark parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xbreset resetsrc 0 0 vdd vdd amp_reset sky130_fd_sc_hd__buf_2
xbsel1 sel1src 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xblow lowsrc 0 0 vdd vdd sel_low sky130_fd_sc_hd__buf_2

* Cell 1 is written at full scale by the line's last pulse before the stop; the other taps stay low.
vtap1 tap1src 0 pwl(0 0 {e61+2n} 0 {e61+2.05n} {vdd} {e61+5n} {vdd} {e61+5.05n} 0)
xbtap1 tap1src 0 0 vdd vdd tap1 sky130_fd_sc_hd__buf_1
xbtaplow lowsrc 0 0 vdd vdd tap_low sky130_fd_sc_hd__buf_1

* The control node is parked at the supply and pulled to the corner's lock over 1.4 us, as the loop
* does; vctrlp comes from the line's replica.
vvctrl vctrl 0 pwl(0 0 {tramp} {vdd} {e0} {vdd} {e0+1.4u} {vlock})
xreplica vctrl park vctrlp vdd vdd 0 skavo_replica
clinep vctrlp 0 5p

xbias iref park vbn vbp vdd 0 skavo_bias
xarray tap1 tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low
+ tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low
+ tap_low tap_low
+ inp inn vcm amp_reset sel1 sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ sel_low xp xn outp outn park vctrl vctrlp vdd 0 short skavo_array
xamp xp xn outp outn vcm vbn vbp park vdd 0 short skavo_amp

* SAR DAC
cdacp outp 0 1.5p
cdacn outn 0 1.5p

.option trtol=1
.control
set num_threads=1
save outp outn xp xn vcm
tran 0.1n $&e68 0 16n uic
let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
let ocm_abs = abs(ocm)
let bcm = (v(xp) + v(xn)) / 2 - v(vcm)
let vout = v(outp) - v(outn)

* the floating bus as park falls
let bus_p = 0
let bus_n = 0
meas tran bus_p find v(xp) at=$&e0
meas tran bus_n find v(xn) at=$&e0
echo "bus_release_p_v = $&bus_p"
echo "bus_release_n_v = $&bus_n"

* Output common mode against vcm at the end of the first reset, and its worst over the last two
* amplify periods of cell 1, where the output has settled and the SAR samples.
let cm_reset = 1
let cm_read = 1
let cm_next = 1
let bus_read = 1
let read_v = 0
meas tran cm_reset find ocm at=$&e64
meas tran cm_read max ocm_abs from=$&e65 to=$&e67
meas tran read_v find vout at=$&e67
meas tran bus_read find bcm at=$&e67
meas tran cm_next find ocm at=$&e68
let cm_reset_mv = cm_reset * 1000
let cm_read_mv = cm_read * 1000
let cm_error_mv = cm_read_mv
if abs(cm_reset_mv) > cm_read_mv
  let cm_error_mv = abs(cm_reset_mv)
end
let bus_read_mv = bus_read * 1000
let cm_next_mv = cm_next * 1000
echo "cm_reset_mv = $&cm_reset_mv"
echo "cm_read_mv = $&cm_read_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "bus_cm_read_mv = $&bus_read_mv"
echo "cm_cell2_reset_mv = $&cm_next_mv"
echo "cell1_read_v = $&read_v"
rusage all
.endc
.end
