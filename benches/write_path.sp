* write path on-resistance and time constant of one cell
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/skavo_cell.spice

.param vin=0.6

vdd vdd 0 {vdd}
vtrack track 0 {vdd}
xbuf track 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2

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
.endc
.end
