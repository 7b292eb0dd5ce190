* reset to select skew around the drivers' own timing, read gain of one cell
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_cell.spice
.include build/xschem/skavo_dummy.spice
.include build/xschem/skavo_amp.spice
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_stage.spice
.include build/xschem/skavo_replica.spice
.include spice/skavo_drivers.spice

.param skew=0 vc=1.05

vdd vdd 0 {vdd}
vcmsrc vcms 0 0.6
rcm vcms vcm 50
vinp inps 0 0.85
vinn inns 0 0.35
rinp inps inp 50
rinn inns inn 50
iref 0 iref 10u
rref iref 0 1meg
vpdin pdin 0 0
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* control voltages as the loop holds them during readout
* vctrl is set where a copy of a line stage with a tap's load gives 1 ns, and it sits on the loop
* capacitor and the line's starved gates, so the drivers' kick on it is seen.
vc vcsrc 0 {vc}
rhold vcsrc vctrl 1g
cloop vctrl 0 2.5p
xreplica vctrl 0 vctrlp vdd vdd 0 skavo_replica
clinep vctrlp 0 5p

* stages for the vctrl search, as in the stage bench; one pulse, quiet afterwards
vstage stagesrc 0 pulse(0 {vdd} 1n 100p 100p 4n 1u)
rstage stagesrc stagesrcr 50
xstagebuf stagesrcr 0 0 vdd vdd stagein sky130_fd_sc_hd__buf_2
xs0 stagein t0 vctrl vctrlp vdd vdd 0 skavo_stage
xs1 t0 t1 vctrl vctrlp vdd vdd 0 skavo_stage
xs2 t1 t2 vctrl vctrlp vdd vdd 0 skavo_stage
xs3 t2 t3 vctrl vctrlp vdd vdd 0 skavo_stage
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

* amplifier and its loads
xbias iref pd vbn vbp vdd 0 skavo_bias
xamp xp xn op on vcm vbn vbp pd vdd 0 short skavo_amp
cdacp op 0 1.5p
cdacn on 0 1.5p

* read bus estimates, with the junctions of 31 idle cells added as plain capacitance
cwxp xp 0 150f
cwxn xn 0 150f
cwop op 0 200f
cwon on 0 200f

* cell written at 36 ns, once every flop has been clocked, then the dummy
vwrin wrin 0 pulse(0 {vdd} 36n 100p 100p 3n 1u)
xwr wrin 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xcell wr inp inn vcm read1 read1b xp xn op on 0 vdd vdd 0 skavo_cell
xdummy rst rstb short shortb vcm xp xn op on vdd 0 skavo_dummy

* sequencer flops: reset from 48 ns, cell 1 selected from the falling edge at 64 ns to the one at
* 192 ns, as the index changes in the middle of each reset period, reset again from 176 ns
* Two driver copies run on clocks that differ by the skew; the reset comes from one and the
* select from the other, so the skew moves the select edges against the drivers' own timing.
vclka clkas 0 pulse(0 {vdd} 16n 100p 100p 16n 32n)
vclkb clkbs 0 pulse(0 {vdd} {16n+skew*1n} 100p 100p 16n 32n)
xclka clkas 0 0 vdd vdd clka sky130_fd_sc_hd__buf_2
xclkb clkbs 0 0 vdd vdd clkb sky130_fd_sc_hd__buf_2
xclkbn clkb 0 0 vdd vdd clkb_n sky130_fd_sc_hd__inv_1
vdr drs 0 pwl(0 0 20n 0 20.1n {vdd} 52n {vdd} 52.1n 0 148n 0 148.1n {vdd})
vds ds 0 pwl(0 0 56n 0 56.1n {vdd} 184n {vdd} 184.1n 0)
xbr drs 0 0 vdd vdd dr sky130_fd_sc_hd__buf_2
xbs ds 0 0 vdd vdd dsel sky130_fd_sc_hd__buf_2
xfra clka dr 0 0 vdd vdd resa sky130_fd_sc_hd__dfxtp_1
xfsa clkb_n dsel 0 0 vdd vdd sela sky130_fd_sc_hd__dfxtp_1
xfrb clkb dr 0 0 vdd vdd resb sky130_fd_sc_hd__dfxtp_1
xfsb clkb_n dsel 0 0 vdd vdd selb sky130_fd_sc_hd__dfxtp_1
xda vdd 0 vdd 0 vctrl vctrlp resa sela 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst rstb short shortb
+ dar1 dar1b dar2 dar2b dar3 dar3b dar4 dar4b dar5 dar5b dar6 dar6b dar7 dar7b dar8 dar8b
+ dar9 dar9b dar10 dar10b dar11 dar11b dar12 dar12b dar13 dar13b dar14 dar14b dar15 dar15b dar16 dar16b
+ dar17 dar17b dar18 dar18b dar19 dar19b dar20 dar20b dar21 dar21b dar22 dar22b dar23 dar23b dar24 dar24b
+ dar25 dar25b dar26 dar26b dar27 dar27b dar28 dar28b dar29 dar29b dar30 dar30b dar31 dar31b dar32 dar32b
+ skavo_drivers
xdb vdd 0 vdd 0 vctrl vctrlp resb selb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dbrst dbrstb dbshort dbshortb
+ read1 read1b dbr2 dbr2b dbr3 dbr3b dbr4 dbr4b dbr5 dbr5b dbr6 dbr6b dbr7 dbr7b dbr8 dbr8b
+ dbr9 dbr9b dbr10 dbr10b dbr11 dbr11b dbr12 dbr12b dbr13 dbr13b dbr14 dbr14b dbr15 dbr15b dbr16 dbr16b
+ dbr17 dbr17b dbr18 dbr18b dbr19 dbr19b dbr20 dbr20b dbr21 dbr21b dbr22 dbr22b dbr23 dbr23b dbr24 dbr24b
+ dbr25 dbr25b dbr26 dbr26b dbr27 dbr27b dbr28 dbr28b dbr29 dbr29b dbr30 dbr30b dbr31 dbr31b dbr32 dbr32b
+ skavo_drivers

.option trtol=1
.control
set num_threads=1

* secant search of vctrl for a 1 ns falling-edge stage
save t1 t2 vdd
set vnow = 1.05
set vprev = 1.05
set dprev = 0
let k = 0
while k < 6
  alterparam vc = $vnow
  reset
  tran 10p 12n
  let vh = v(vdd)[0]/2
  meas tran tf trig v(t1) val=$&vh fall=1 targ v(t2) val=$&vh fall=1
  if k = 0
    let vn = $vnow + 0.05
  else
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
echo "vctrl_v = $vprev"
let stage_ns = tf*1e9
echo "stage_ns = $&stage_ns"
setplot const

save clka op on inp inn rst rstb short shortb read1 read1b dar1 dar1b vdd
let skews = vector(3) - 1
let worst = 1
let k = 0
while k < 3
  let value = skews[k]
  alterparam skew = $&value
  reset
  tran 0.05n 230n 0 0.2n
  let vin = 0
  let vout = 0
  let din = v(inp) - v(inn)
  let dout = v(op) - v(on)
  meas tran vin find din at=38n
  meas tran vout find dout at=175n
  let gain = vout/vin
  echo "read gain at skew $&const.value ns: $&gain"
  if k = 0
    echo "gain_skew_m1 = $&gain"
  end
  if k = 1
    echo "gain_skew_0 = $&gain"
  end
  if k = 2
    echo "gain_skew_p1 = $&gain"
  end
  if abs(gain - 1) > abs(const.worst - 1)
    let const.worst = gain
  end

  if k = 1
    let supply = 0
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    let low = supply*0.1
    let high = supply*0.9
    let tc1 = -1
    let tc2 = -1
    meas tran tc1 when v(clka)=$&half rise=3
    meas tran tc2 when v(clka)=$&half rise=6
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    let e5 = -1
    let e6 = -1
    let e7 = -1
    let e8 = -1
    let e9 = -1
    let e10 = -1
    let e11 = -1
    let e12 = -1
    meas tran e1 when v(rst)=$&low fall=1 td=70n
    meas tran e2 when v(dar1)=$&low rise=1 td=70n
    meas tran e3 when v(rstb)=$&high rise=1 td=70n
    meas tran e4 when v(dar1b)=$&high fall=1 td=70n
    meas tran e5 when v(dar1)=$&low fall=1 td=170n
    meas tran e6 when v(rst)=$&low rise=1 td=170n
    meas tran e7 when v(dar1b)=$&high rise=1 td=170n
    meas tran e8 when v(rstb)=$&high fall=1 td=170n
    meas tran e9 when v(short)=$&low fall=1 td=170n
    meas tran e10 when v(shortb)=$&high rise=1 td=170n
    meas tran e11 when v(short)=$&half rise=1 td=170n
    meas tran e12 when v(short)=$&half fall=1 td=170n
    let e13 = -1
    let e14 = -1
    meas tran e13 when v(short)=$&low rise=1 td=170n
    meas tran e14 when v(shortb)=$&high fall=1 td=170n
    let m1 = -1
    let m2 = -1
    let m3 = -1
    let m4 = -1
    meas tran m1 when v(rst)=$&half fall=1 td=70n
    meas tran m2 when v(dar1)=$&half rise=1 td=70n
    meas tran m3 when v(dar1)=$&half fall=1 td=170n
    meas tran m4 when v(rst)=$&half rise=1 td=170n
    let found = tc1 gt 0 & tc2 gt 0 & e1 gt 0 & e2 gt 0 & e3 gt 0 & e4 gt 0 & e5 gt 0 & e6 gt 0
    let found = found & e7 gt 0 & e8 gt 0 & e9 gt 0 & e10 gt 0 & e11 gt 0 & e12 gt 0
    let found = found & m1 gt 0 & m2 gt 0 & m3 gt 0 & m4 gt 0 & e13 gt 0 & e14 gt 0
    if found
      let a = e2 - e1
      let b = e4 - e3
      let gap_on = (a + b - abs(a - b)) / 2 * 1e9
      * the short turns on before the dummy, so it is the reset's first switch after the select
      let a = e13 - e5
      let b = e14 - e7
      let gap_off = (a + b - abs(a - b)) / 2 * 1e9
      let a = e6 - e9
      let b = e8 - e10
      let gap_short = (a + b - abs(a - b)) / 2 * 1e9
      let width = (e12 - e11) * 1e9
      let a = m1 - tc1
      let b = m2 - tc1
      let c = m3 - tc2
      let d = m4 - tc2
      let low2 = (a + b - abs(a - b)) / 2
      let low3 = (c + d - abs(c - d)) / 2
      let first = (low2 + low3 - abs(low2 - low3)) / 2 * 1e9
      let high2 = (a + b + abs(a - b)) / 2
      let high3 = (c + d + abs(c - d)) / 2
      let last = (high2 + high3 + abs(high2 - high3)) / 2 * 1e9
      echo "gap_on_ns = $&gap_on"
      echo "gap_off_ns = $&gap_off"
      echo "gap_short_ns = $&gap_short"
      echo "short_width_ns = $&width"
      let sel_off = c * 1e9
      let rst_on = d * 1e9
      let rst_off = a * 1e9
      let sel_on = b * 1e9
      echo "sel_off_ns = $&sel_off"
      echo "rst_on_ns = $&rst_on"
      echo "rst_off_ns = $&rst_off"
      echo "sel_on_ns = $&sel_on"
      echo "first_edge_ns = $&first"
      echo "last_edge_ns = $&last"
    else
      echo "driver edges not found"
    end
  end
  setplot const
  let k = k + 1
end
echo "gain_worst = $&worst"
.endc
.end
