* skavo readout amplifier headroom, read configuration at full-scale output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_amp.spice
.param vdd=1.8
.param vstore=0.25

vdd vdd 0 {vdd}
vcmsrc vcms 0 0.6
rcm vcms vcm 50
iref 0 iref 10u
rref iref 0 1meg
vpd pd 0 0
xbias iref pd vbn vbp vdd 0 skavo_bias
xamp xp xn op on vcm vbn vbp pd vdd 0 0 skavo_amp

* Flip-around read of a full-scale cell (op near 0.85 V, on near 0.35 V). The resistors across
* the capacitors give the floating bus a DC point; the figures are read at the end of a short
* transient because the operating point of this loop is not always found directly.
cop op 0 1.8p
con on 0 1.8p
vsp op csp {vstore}
vsn on csn {-vstore}
xcsp csp xp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcsn csn xn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
rsp csp xp 9.8g
rsn csn xn 9.8g
cbp xp 0 300f
cbn xn 0 300f
rbp xp vcm 3.3g
rbn xn vcm 3.3g

.option trtol=1
.control
set num_threads=1
save op on
tran 0.1n 400n 0 1n
let worst = 10
let vds = @m.xamp.xmbn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xmbn.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mbn_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmbp.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmbp.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mbp_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmt.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mt_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mp1_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mp2_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm3.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m3_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm4.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m4_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmrt.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmrt.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mrt_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmrn.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xamp.xmrn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mrn_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmt1a.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmt1a.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mt1a_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmt1b.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmt1b.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mt1b_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xms1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xms1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_ms1_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xms2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xms2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_ms2_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xms3.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xms3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_ms3_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xms4.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xms4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_ms4_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmd1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xmd1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_md1_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmdd1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xmdd1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mdd1_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm7.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xm7.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m7_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm8.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xm8.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m8_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm7b.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xm7b.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m7b_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm8b.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xm8b.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m8b_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xamp.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m5_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xamp.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_m6_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmt2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mt2_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xms5.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xms5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_ms5_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xms6.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xamp.xms6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_ms6_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmd2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xmd2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_md2_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmdd2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xmdd2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mdd2_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmx2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xamp.xmx2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_mx2_v = $&margin"
if margin < worst
  let worst = margin
end
let vds = @m.xamp.xmy2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xamp.xmy2.msky130_fd_pr__pfet_01v8[vdsat]
let margin = abs(vds) - abs(vdsat)
echo "sat_margin_my2_v = $&margin"
if margin < worst
  let worst = margin
end
echo "sat_margin_min_v = $&worst"
.endc
.end
