* Read-back of two DC captures through the transistor amplifier, written by tapered kit-cell pulses
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_replica.spice
.include spice/skavo_rail.spice
.include spice/skavo_drivers.spice
.include spice/skavo_store.spice
.include spice/skavo_array.spice

* timing: tap k falls at ta + k ns, the stop edge sa comes 28 ns after ta, so cell 32 samples 4 ns
* after it, and readout B starts 33 read periods after readout A
.param level=0.225 ta=40n sa={ta+28n} sb={sa+33*128n} tb={sb-28n} tstop={sb+32*128n+0.5n}

* settings for checks with --at: step limit and tight tolerance
.param tmax=16n tight=0
.csparam ta={ta} tb={tb} sa={sa} sb={sb} tstop={tstop} tmax={tmax} tight={tight} supply={vdd}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Each capture follows a write at the opposite level, so one write must take every cell the whole way.
vinp srcp 0 pwl(0 {0.6-level} {ta-5n} {0.6-level} {ta-4.9n} {0.6+level} {tb-5n} {0.6+level} {tb-4.9n} {0.6-level})
vinn srcn 0 pwl(0 {0.6+level} {ta-5n} {0.6+level} {ta-4.9n} {0.6-level} {tb-5n} {0.6-level} {tb-4.9n} {0.6+level})
rinp srcp inp 50
rinn srcn inn 50
vcmsrc srccm 0 0.6
rcm srccm vcm 50
iiref vdd iref 10u
rref vdd iref 1meg
vpark parksrc 0 0
xbpark parksrc 0 0 vbench vbench park sky130_fd_sc_hd__buf_2

* corners, told apart by the kit's n+ junction capacitance as in the macro bench
.param cj={sw_nsd_pw_cj}
.param corner={cj > 1.6e-3 ? 5 : (cj > 1.45e-3 ? 2 : (cj > 1.2e-3 ? 1 : (cj > 1.08e-3 ? 3 : 4)))}

* control voltages as the loop holds them at each corner's lock, for the drivers' delays
.param vlock={corner == 1 ? 1.0266 : (corner == 2 ? 1.092 : (corner == 3 ? 1.0225 : (corner == 4 ? 1.007 : 1.0605)))}
vvctrl vctrl 0 {vlock}
xreplica vctrl 0 vctrlp vbench vbench 0 skavo_replica
clinep vctrlp 0 5p

* write widths at the first stage and the narrowest last stage of each corner
* The first is the mean and the last the narrowest, rounded down to 10 ps, of intervals' 40 samples at
* each corner (signoff sim on this circuit); the last_stage_width rows hold intervals to the last.
.param width_first_tt=2.98n      width_last_tt=2.38n
.param width_first_ss_cold=2.99n width_last_ss_cold=2.55n
.param width_first_ff_hot=3.01n  width_last_ff_hot=2.37n
.param width_first_sf_cold=2.96n width_last_sf_cold=2.55n
.param width_first_fs_hot=3.12n  width_last_fs_hot=2.29n
.param width_first={corner == 1 ? width_first_tt : (corner == 2 ? width_first_ss_cold : (corner == 3 ? width_first_ff_hot : (corner == 4 ? width_first_sf_cold : width_first_fs_hot)))}
.param width_last={corner == 1 ? width_last_tt : (corner == 2 ? width_last_ss_cold : (corner == 3 ? width_last_ff_hot : (corner == 4 ? width_last_sf_cold : width_last_fs_hot)))}
.param taper={(width_first-width_last)/31}

* write pulses, falling 1 ns apart as at lock
* Cell k's width tapers from the first stage's at cell 1 to the last stage's at cell 32, and on at the
* same slope to the dummy cells on taps 33 and 34. Every tap starts high, so the operating point writes
* the opposite level first, and all 34 close together.
* The source edges are 50 ps ramps because a kit cell switches off-centre on a slow ramp: 200 ps ramps
* widened the pulses by 24 ps at tt and 38 ps at sf_cold, 50 ps ramps by 5 and 8 ps.
.subckt write_tap tap vbench k=1
.param fa={ta+k*1n} fb={tb+k*1n} w={width_first-(k-1)*taper}
vsrc src 0 pwl(0 {vdd} {ta-30n} {vdd} {ta-29.95n} 0
+ {fa-w-25p} 0 {fa-w+25p} {vdd} {fa-25p} {vdd} {fa+25p} 0
+ {fb-w-25p} 0 {fb-w+25p} {vdd} {fb-25p} {vdd} {fb+25p} 0)
xbuf src 0 0 vbench vbench tap sky130_fd_sc_hd__buf_1
.ends
xtap1 tap1 vbench write_tap k=1
xtap2 tap2 vbench write_tap k=2
xtap3 tap3 vbench write_tap k=3
xtap4 tap4 vbench write_tap k=4
xtap5 tap5 vbench write_tap k=5
xtap6 tap6 vbench write_tap k=6
xtap7 tap7 vbench write_tap k=7
xtap8 tap8 vbench write_tap k=8
xtap9 tap9 vbench write_tap k=9
xtap10 tap10 vbench write_tap k=10
xtap11 tap11 vbench write_tap k=11
xtap12 tap12 vbench write_tap k=12
xtap13 tap13 vbench write_tap k=13
xtap14 tap14 vbench write_tap k=14
xtap15 tap15 vbench write_tap k=15
xtap16 tap16 vbench write_tap k=16
xtap17 tap17 vbench write_tap k=17
xtap18 tap18 vbench write_tap k=18
xtap19 tap19 vbench write_tap k=19
xtap20 tap20 vbench write_tap k=20
xtap21 tap21 vbench write_tap k=21
xtap22 tap22 vbench write_tap k=22
xtap23 tap23 vbench write_tap k=23
xtap24 tap24 vbench write_tap k=24
xtap25 tap25 vbench write_tap k=25
xtap26 tap26 vbench write_tap k=26
xtap27 tap27 vbench write_tap k=27
xtap28 tap28 vbench write_tap k=28
xtap29 tap29 vbench write_tap k=29
xtap30 tap30 vbench write_tap k=30
xtap31 tap31 vbench write_tap k=31
xtap32 tap32 vbench write_tap k=32
xtap33 tap33 vbench write_tap k=33
xtap34 tap34 vbench write_tap k=34

* the sequencer's readout timing: one reset and three amplify periods a cell, the reset rising as the
* SAR samples; each select is the decoded cell index, which changes in the middle of the reset period
* As in the sequencer, the amplifier stays in reset outside the readouts. The idle reset rises at
* ta - 30 ns rather than at the operating point, so the dummy cell enters the loop empty.
vreadout readout 0 pulse(0 {vdd} {sa} 100p 100p 31.8n 128n)
vidle idle 0 pwl(0 0 {ta-30n} 0 {ta-29.9n} {vdd} {sa+31.9n} {vdd} {sa+32n} 0 {sa+32*128n} 0 {sa+32*128n+0.1n} {vdd}
+ {sb+31.9n} {vdd} {sb+32n} 0 {sb+32*128n} 0 {sb+32*128n+0.1n} {vdd})
breset resetsrc 0 v = max(v(readout), v(idle))
xbreset resetsrc 0 0 vbench vbench amp_reset sky130_fd_sc_hd__buf_2
.subckt read_select sel vbench k=1
vsrc src 0 pulse(0 {vdd} {sa+(k-1)*128n+16n} 100p 100p 127.8n {sb-sa})
xbuf src 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2
.ends
xsel1 sel1 vbench read_select k=1
xsel2 sel2 vbench read_select k=2
xsel3 sel3 vbench read_select k=3
xsel4 sel4 vbench read_select k=4
xsel5 sel5 vbench read_select k=5
xsel6 sel6 vbench read_select k=6
xsel7 sel7 vbench read_select k=7
xsel8 sel8 vbench read_select k=8
xsel9 sel9 vbench read_select k=9
xsel10 sel10 vbench read_select k=10
xsel11 sel11 vbench read_select k=11
xsel12 sel12 vbench read_select k=12
xsel13 sel13 vbench read_select k=13
xsel14 sel14 vbench read_select k=14
xsel15 sel15 vbench read_select k=15
xsel16 sel16 vbench read_select k=16
xsel17 sel17 vbench read_select k=17
xsel18 sel18 vbench read_select k=18
xsel19 sel19 vbench read_select k=19
xsel20 sel20 vbench read_select k=20
xsel21 sel21 vbench read_select k=21
xsel22 sel22 vbench read_select k=22
xsel23 sel23 vbench read_select k=23
xsel24 sel24 vbench read_select k=24
xsel25 sel25 vbench read_select k=25
xsel26 sel26 vbench read_select k=26
xsel27 sel27 vbench read_select k=27
xsel28 sel28 vbench read_select k=28
xsel29 sel29 vbench read_select k=29
xsel30 sel30 vbench read_select k=30
xsel31 sel31 vbench read_select k=31
xsel32 sel32 vbench read_select k=32

xbias iref park vbn vbp vdd 0 skavo_bias
xarray tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ inp inn vcm amp_reset sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ xp xn outp outn park vctrl vctrlp vdd 0 short skavo_array
xamp xp xn outp outn vcm vbn vbp park vdd 0 short skavo_amp
cloadp outp 0 1.5p
cloadn outn 0 1.5p

* tolerances
* Against a run at reltol=1e-4, trtol=1 and a 4 ns step (tight=1 and tmax=4n, tt, one sample), the
* reads moved by at most 1.05 mV, 0.52 mV rms. Most of that is made in the writes: a cell
* samples while its neighbours' write starts still move the input lines, so its held charge keeps the
* iteration error of that instant. In the writes alone (tt, nominal) trtol=1 left 0.78 mV, reltol=5e-4
* 0.34 mV at 1.5 times their CPU, and reltol=1e-4 0.08 mV.
.option trtol=3
.control
set num_threads=1
if tight > 0
  option reltol=1e-4 trtol=1
end
save v(outp) v(outn) v(srcp) v(srcn) v(tap1) v(tap32)
tran 1n $&tstop 0 $&tmax
rusage all
let outd = v(outp) - v(outn)
let ind = v(srcp) - v(srcn)
let tpa = ta + 5e-9
let tpb = tb + 5e-9
meas tran ina find ind at=$&tpa
meas tran inb find ind at=$&tpb

* widths written at cells 1 and 32, capture A
let vh = supply/2
let tw = ta - 10e-9
meas tran rise_first when v(tap1)=$&vh rise=1 td=$&tw
meas tran fall_first when v(tap1)=$&vh fall=1 td=$&tw
meas tran rise_last when v(tap32)=$&vh rise=1 td=$&tw
meas tran fall_last when v(tap32)=$&vh fall=1 td=$&tw
let first_ns = (fall_first - rise_first)*1e9
let last_ns = (fall_last - rise_last)*1e9
echo "write_width_first_ns = $&first_ns"
echo "write_width_last_ns = $&last_ns"

* the SAR samples at the end of each cell's third amplify period
let k = 1
while k <= 32
  let t_a = sa + k*128e-9
  let t_b = sb + k*128e-9
  meas tran ra find outd at=$&t_a
  meas tran rb find outd at=$&t_b
  echo "read_a = $&ra"
  echo "read_b = $&rb"
  echo "input_a = $&ina"
  echo "input_b = $&inb"
  let k = k + 1
end
let hold_us = (sa + 32*128e-9 - ta - 32e-9)*1e6
echo "hold_last_cell_us = $&hold_us"
.endc
.end
