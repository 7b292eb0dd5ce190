* Read bus capacitance of the storage row, every cell deselected
.include spice/skavo_store.spice

vdd vdd 0 {vdd}
vmid mid 0 0.6

* every write and read input idle, the reset dummy off
xstore
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd mid mid mid xp xn op on vdd 0 skavo_store

* each line in turn swings 1 V at 1 MHz while the others hold 0.6 V
vxp xp 0 dc 0.6 ac 0
vxn xn 0 dc 0.6 ac 0
vop op 0 dc 0.6 ac 0
von on 0 dc 0.6 ac 0

.control
set num_threads=1
let w = 2*3.14159265*1e6
set w = "$&w"
foreach line xp xn op on
  alter v$line acmag=1
  ac lin 1 1meg 1meg
  let c = -imag(i(v$line))/$w*1e15
  set $line = "$&c"
  echo "bus_ff = $&c"
  alter v$line acmag=0
end
let input_pair = 200*abs($xp - $xn)/($xp + $xn)
let output_pair = 200*abs($op - $on)/($op + $on)
echo "bus_mismatch_pct = $&input_pair"
echo "bus_mismatch_pct = $&output_pair"
.endc
.end
