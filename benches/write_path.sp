* write path on-resistance and time constant of one cell, and the write leads at the line's widths
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_cell.spice
.include build/xschem/skavo_stage.spice
.include build/xschem/skavo_replica.spice

.param vin=0.6

vdd vdd 0 {vdd}

* corners, told apart by the kit's n+ junction capacitance as in the read-back bench
.param cj={sw_nsd_pw_cj}
.param corner={cj > 1.6e-3 ? 5 : (cj > 1.45e-3 ? 2 : (cj > 1.2e-3 ? 1 : (cj > 1.08e-3 ? 3 : 4)))}
.param vlock={corner == 1 ? 1.0266 : (corner == 2 ? 1.092 : (corner == 3 ? 1.0225 : (corner == 4 ? 1.007 : 1.0605)))}

* write widths as the read-back bench writes them (the first stage's mean and the last stage's
* narrowest over intervals' 40 samples), and the first stage's widest, which sets the k+3 lead
.param width_first_tt=2.98n      width_last_tt=2.38n      width_widest_tt=3.11n
.param width_first_ss_cold=2.99n width_last_ss_cold=2.55n width_widest_ss_cold=3.14n
.param width_first_ff_hot=3.01n  width_last_ff_hot=2.37n  width_widest_ff_hot=3.11n
.param width_first_sf_cold=2.96n width_last_sf_cold=2.55n width_widest_sf_cold=3.12n
.param width_first_fs_hot=3.12n  width_last_fs_hot=2.29n  width_widest_fs_hot=3.26n
.param width_widest={corner == 1 ? width_widest_tt : (corner == 2 ? width_widest_ss_cold : (corner == 3 ? width_widest_ff_hot : (corner == 4 ? width_widest_sf_cold : width_widest_fs_hot)))}
.param width_first={corner == 1 ? width_first_tt : (corner == 2 ? width_first_ss_cold : (corner == 3 ? width_first_ff_hot : (corner == 4 ? width_first_sf_cold : width_first_fs_hot)))}
.param width_last={corner == 1 ? width_last_tt : (corner == 2 ? width_last_ss_cold : (corner == 3 ? width_last_ff_hot : (corner == 4 ? width_last_sf_cold : width_last_fs_hot)))}
.csparam supply={vdd} width_first={width_first} width_last={width_last} width_widest={width_widest}

* the tap from two line stages at lock, loaded as in the line: the cell, a detector dummy, 5 fF of
* wire and the next stage
* The source starts high, so the AC runs see a tracking cell; the transient then holds, writes one
* pulse at the narrowest width and samples.
vvctrl vctrl 0 {vlock}
xreplica vctrl 0 vctrlp vdd vdd 0 skavo_replica
clinep vctrlp 0 5p
vtrack track 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd} {5n+width_last} {vdd} {5.1n+width_last} 0)
xbuf track 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xs0 drive t0 vctrl vctrlp vdd vdd 0 skavo_stage
xs1 t0 wr vctrl vctrlp vdd vdd 0 skavo_stage
xs2 wr t2 vctrl vctrlp vdd vdd 0 skavo_stage
.subckt tapload t vdd vss
xn1 o1 t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 o1 t vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 o2 t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 o2 t vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw t vss 5f
.ends
xl0 t0 vdd 0 tapload
xl2 t2 vdd 0 tapload
xdetn det wr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdetp det wr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwr wr 0 5f

* inputs through 50 ohm
vsp sp 0 dc {vin} ac 1
vsn sn 0 dc {vin}
vsc sc 0 dc 0.6
rp sp inp 50
rn sn inn 50
rc sc vcm 50

vsel sel 0 0
vselb selb 0 {vdd}
xc wr inp inn vcm sel selb xp xn op on 0 vdd vdd 0 skavo_cell
cxp xp 0 100f
cxn xn 0 100f
cop op 0 100f
con on 0 100f

.option trtol=1
.control
set num_threads=1
let cs = 100e-15
let worst = 0
let k = 0
while k < 11
  let value = 0.35 + 0.05*k
  alterparam vin = $&value
  reset
  ac lin 1 1e6 1e6
  let current = (v(sp)-v(inp))/50
  let rgate = real((v(inp)-v(xc.ptop))/current)
  let rbottom = real((v(xc.pbot)-v(vcm))/current)
  let tau = (rgate+rbottom)*const.cs*1e9
  echo "path at $&const.value V: gate $&rgate ohm, bottom plate $&rbottom ohm, tau $&tau ns"
  if tau > const.worst
    let const.worst = tau
  end
  if k = 10
    let kohm = rgate/1000
    echo "rgate_085_kohm = $&kohm"
    echo "tau_085_ns = $&tau"
  end
  setplot const
  let k = k + 1
end
echo "tau_worst_ns = $&worst"

* write leads
* A write starts when tgn rises through half the supply. tgp falls one gate earlier, but its pfet
* carries little of a low input (at 0.35 V it is below threshold). The cell samples when bp falls
* through half the supply. Tap k+2 rises 2 ns minus its width after tap k falls, tap k+3 3 ns minus
* its width after.
alterparam vin = 0.85
reset
save v(wr) v(xc.tgn) v(xc.bp)
tran 2p 12n 0 5p
let vh = supply/2
meas tran wr_rise when v(wr)=$&vh rise=1 td=4n
meas tran tgn_rise when v(xc.tgn)=$&vh rise=1 td=4n
meas tran wr_fall when v(wr)=$&vh fall=1 td=4n
meas tran bp_fall when v(xc.bp)=$&vh fall=1 td=4n
let open_ns = (tgn_rise - wr_rise)*1e9
let sample_ns = (bp_fall - wr_fall)*1e9
let lead_k2 = (width_last - 2e-9 + bp_fall - wr_fall - tgn_rise + wr_rise)*1e9
let lead_k3 = (3e-9 - width_widest + tgn_rise - wr_rise - bp_fall + wr_fall)*1e12
let lead_k2_tau = lead_k2/const.worst
let first_ns = width_first*1e9
let last_ns = width_last*1e9
echo "write_width_first_ns = $&first_ns"
echo "write_width_last_ns = $&last_ns"
let widest_ns = width_widest*1e9
echo "write_width_widest_ns = $&widest_ns"
echo "tgn_delay_ns = $&open_ns"
echo "bp_delay_ns = $&sample_ns"
echo "lead_k2_ns = $&lead_k2"
echo "lead_k2_tau = $&lead_k2_tau"
echo "lead_k3_ps = $&lead_k3"
rusage all
.endc
.end
