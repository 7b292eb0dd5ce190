pump: up and down currents against the control voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_bias.spice
.include build/xschem/skavo_pump.spice
.param vdd=1.8

vdd vdd 0 {vdd}

* reference current
iref vdd iref 10u
rref iref vdd 1Meg
vpd pd 0 0
Xbias iref pd vbn vbp vdd 0 skavo_bias

* one pump held sourcing and one held sinking, both into the swept control voltage
vsweep ctrl 0 1.05
esink ctrlsink 0 ctrl 0 1
vsource ctrl ctrlsource 0
vsinkm ctrlsink ctrlsinkm 0
Xsource vdd 0 0 vdd pd vbn vbp ctrlsource vdd 0 skavo_pump
Xsink 0 vdd vdd 0 pd vbn vbp ctrlsinkm vdd 0 skavo_pump

.control
set num_threads=1
save v(ctrl) i(vsource) i(vsinkm)
dc vsweep 0.9 1.2 0.01
let iup = -i(vsource)
let idn = i(vsinkm)
let mismatch = 200*(iup - idn)/(iup + idn)
let vc = v(ctrl)
let worst = 0
let k = 0
while k < length(vc)
  if vc[k] > 0.995
    if vc[k] < 1.105
      if abs(mismatch[k]) > abs(worst)
        let worst = mismatch[k]
      end
    end
  end
  let k = k + 1
end
let worst_abs = abs(worst)
echo "pump_mismatch_pct = $&worst_abs"
echo "pump_mismatch_signed_pct = $&worst"
meas dc iup_1v05 find iup at=1.05
meas dc idn_1v05 find idn at=1.05
let k = 0
while k < length(vc)
  let v = vc[k]
  let a = iup[k]*1e6
  let b = idn[k]*1e6
  let m = mismatch[k]
  echo "pump_at $&v up_ua $&a down_ua $&b mismatch_pct $&m"
  let k = k + 3
end
.endc
.end
