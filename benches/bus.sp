* Read bus of the storage row, every cell deselected: line capacitances and output-to-input coupling
.include spice/skavo_store.spice

* The supply node is not named vdd: on an instance line this long ngspice takes that name for the
* parameter, and the operating point fails.
vsupply supply 0 {vdd}
vmid mid 0 0.6

* every write and read input idle, the reset dummy off
xstore supply 0 supply 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply
+ 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply 0 supply
+ 0 supply 0 supply mid mid mid xp xn op on skavo_store

vxp xp 0 dc 0.6 ac 0
vxn xn 0 dc 0.6 ac 0
vop op 0 dc 0.6 ac 0
von on 0 dc 0.6 ac 0

.control
set num_threads=1
let w = 2*3.14159265*1e6
set w = "$&w"

* each line in turn swings 1 V at 1 MHz while the others hold
foreach line xp xn op on
  alter v$line acmag=1
  ac lin 1 1meg 1meg
  let c = -imag(i(v$line))/$w*1e15
  set $line = "$&c"
  alter v$line acmag=0
end
echo "input_ff = $xp"
echo "input_ff = $xn"
echo "output_ff = $op"
echo "output_ff = $on"
let input_pair = 200*abs($xp - $xn)/($xp + $xn)
echo "input_mismatch_pct = $&input_pair"

* A differential 1 V on the outputs pushes charge into the inputs. Its difference, over the 100 fF
* that a cell puts between each output and its input, adds to the read's gain error.
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac lin 1 1meg 1meg
let charge = (imag(i(vxp)) - imag(i(vxn)))/$w
let feedback = abs(100*charge/100e-15)
echo "feedback_pct = $&feedback"
.endc
.end
