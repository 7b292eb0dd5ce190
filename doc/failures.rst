Design failures
===============

Each entry is a failure met while building the macro: what failed, the cause and the fix.

Stage: the write pulse shrank along the line
--------------------------------------------
The first cut of the equal-delay stage used long starving devices (nfet 4/2 and pfet 8/2 to 16/2 um)
for matching. At the 1 ns point the one-stage bench showed rise minus fall delays of 35 ps at tt and
160 ps at ff_hot, and the 3 ns pulse lost about 90 ps a stage, although both inverters carried equal
loads. The loss grew with the starving devices' gate area, not with the N to P current ratio, and it
vanished for pulses twice as wide. The cause is the channel charge of a large starving device once it
drops into triode at the end of a transition: it loads the inner node, so each node creeps towards its
rail and the next edge of a 3 ns pulse starts from a node that has not settled. We shrank the starving
devices to 1/1 um (nfet) and 8/1 um (pfet). The stage bench now gives rise minus fall of 2 to 8 ps at
every corner.

Sequencer in d_cosim: outputs stuck low
---------------------------------------
A single 43-bit output vector from the sequencer's port view came through the d_cosim bridge with its
bits scrambled and the control outputs stuck low. The bridge lists a vector MSB first and does not
handle vectors wider than 32 bits. The port view now has scalar control outputs and a 32-bit select
vector, checked with a short ngspice run of the sequencer alone.

Readout amplifier: reset did not clear the previous read
--------------------------------------------------------
With a 3 ns output short and a 27 ns dummy-cell reset, a read after an opposite full-scale read was
off by up to 5.2 mV (sf_cold), against a 1 mV budget. The Miller capacitors kept the previous output's
state through the output short, and the previous read replayed as a 0.3 V excursion once the short
opened. An nfet (4/0.15 um) across the first-stage outputs now closes with the short, and the residue
is 0.016 mV at tt in the settle bench.

Readout amplifier: phase margin with the real cell
--------------------------------------------------
The read phase margin fell to 53.8 deg at ss_cold once the real cell's read switch was in the loop,
with the output common mode 46 mV high. The second stage was raised from 45 to 60 uA a side and the
second common-mode loop's tail from 10 to 20 uA; the margin is 60.6 deg there.

Storage cell: input plates pulled down after sampling
-----------------------------------------------------
The write gate's charge injection pulled both floating input plates down by about 0.45 V after
sampling, giving 0.6 mV of droop at tt. A NOR of the write and read controls now ties the input plates
to vcm through two small nfets while the cell holds; droop is 0.06 mV at tt and 0.07 mV at ff_hot.

Drivers: gates left unpowered
-----------------------------
In the first drivers netlist every gate was unpowered. Past about 100 subcircuit ports ngspice renames
a node that shares its name with a parameter (vdd) to the literal node {vdd}. The supplies now come
first in the drivers' port list.

Drivers: too heavy for the macro bench
--------------------------------------
The first drivers used a latch and two delay gates in each of the 33 channels, 1,432 transistors in
all, which made them the largest block in the whole-macro run. They were replaced by a two-phase
non-overlap generator shared by all channels (two NOR gates cross-coupled through four delay gates
each) and a NAND and an inverter per channel. The gaps are at least 1.16 ns at ff_hot. The 3 to 5 ns
edge delay after the clock that the first drivers aimed at is given up for now and is on the
pending list.

Charge pump: static phase error
-------------------------------
The first pump let its mirror drains float to the rails while a switch was off, which dumped charge on
vctrl and gave about 400 ps of error at zero skew (tt). The current is now steered to a node held at
vctrl by a follower while the switch is off, and both pump sides switch in the same order; the error was
below 35 ps at tt and about 90 ps at ss_cold. The rest came from the detector, described below.

Delay-locked line: control voltage ran away
-------------------------------------------
The wake bench at tt locked to 35 ps with a 20 ps step limit and the default tolerance, but with a
0.1 ns step limit and reltol 2e-3 the loop stalled with the line 19 ns fast for about 1 us, then
overshot and drove vctrl to 0 V, where the line stops. With the default truncation-error limit it ran
away at every corner. A tight limit (trtol=1) let it lock at tt (47 ps), ff_hot, ss_cold and fs_hot,
but it still ran away at sf_cold, and the lock errors missed the 50 ps limit except at tt. Once vctrl
is low enough for the launcher's replica stages to stall, no edge reaches the detector, and a down
flip-flop left set keeps draining the loop capacitor. With the detector and pump below, the loop no
longer runs away at any corner.

Wake-up lock error: attempts
----------------------------
The row takes the largest error over the periods from 1.6 us after release. Figures are from
``signoff sim ... wake`` at each corner, in ps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 0
     - detector reset through the kit flip-flops, separate pump mirrors (the CI run before this change)
     - 47
     - 178
     - 83
     - ran away
     - 129
   * - 1
     - overlap timer starved by vctrl, squared-up and balanced pump windows, up source 5% wider
     - 40
     - 52
     - 140
     - 90
     - 42

After attempt 1 the error no longer drifts, but it jumps from period to period. At ss_cold it sits near
+40 ps and moves by about 15 ps. At ff_hot it sits near -60 ps and moves by about 60 ps, often with
alternating sign, and at sf_cold it moves by about 50 ps around +20 ps. The loop gain that the bench
estimates spreads from 0.28 (ss_cold) to 1.77 (ff_hot) against the plan's 0.3 to 0.8, and at ff_hot
the error overshoots by 240 ps during acquisition before it settles. A gain above one overcorrects every
period, which fits the alternating errors at ff_hot. We have not yet checked the vctrlp replica, whose
diode drives the gates of every P starving device (an estimate of 4 to 5 pF) and may lag vctrl by about
a period. The next attempt should make the pump current follow the line's delay gain, so that the gain
stays inside 0.3 to 0.8 at every corner, and measure the replica's lag.

The figure also depends on the time step. At tt the default step (1 ns maximum) gave 40 ps and a
0.5 ns maximum gave 68 ps. In both runs the error after lock is near zero on average, with single
periods at 50 to 70 ps that are gone the next period. ``wake_empty`` at tt gave 58 ps for the same
reason, with vctrl refilled by park and lock at the same period as ``wake``. A lock-start run of the
same deck at ``reltol=1e-4`` did not lock at all. Its operating point left the launcher's retiming
flip-flop, which has no reset, in another state, and a stray pulse set the down flip-flop before the
first comparison.

``pfd_skew`` with this detector gives these figures at the locked vctrl of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Overlap (ps)
     - Static phase error (ps)
   * - tt
     - 207
     - 1.6
   * - ss_cold
     - 262
     - 13
   * - ff_hot
     - 186
     - 34
   * - sf_cold
     - 290
     - 12
   * - fs_hot
     - 177
     - 13

The overlap still spreads 1.64 to 1, because the two inverters that square up the timer's ramp and the
output gates add a delay that is not tracked. A longer timer brings the hot corners above 200 ps but
takes sf_cold past 300 ps.

Sequencer: logic leakage over its budget
----------------------------------------
The first sequencer registered all 32 selects one-hot and kept a separate state, phase, index and
wait counter, 56 flip-flops in all. From the kit's ff_100C_1v95 Liberty it leaked 1.45 uA against a
0.8 uA budget, about 70% of it in the flip-flops. The selects are now decoded from the 5-bit index
behind a registered enable, the state is decoded from the output flip-flops, and one 7-bit counter
serves both the waits and the readout, so 22 flip-flops remain, synchronizers included, and the
figure is 0.67 uA. Yosys's dfflibmap had also given every flip-flop its own inverter on its reset or
clock (about 70 nA); the synthesis script now merges them.

Read-back bench: far over its CPU budget
----------------------------------------
The first read-back bench ran the whole core, loop included, for 9.4 us and did not finish within a
CI run's share. Without the loop the array, drivers, dummy cell and amplifier are written by kit-cell
pulses at the last stage's width, 1 ns apart, and the two captures are read with the sequencer's
timing. A timed run showed where the points go in a read: about 20 at each edge of a logic input,
70 at the start of the reset (select off, short, dummy) and 40 at its end (select on, output slew),
and one for each quiet 4 ns. Replacing the delay-gate chains in the drivers by RC ramps did not cut
the points, because each remaining gate edge still costs about ten. A run at tt takes 15 to 16 CPU
minutes on a loaded machine.

Overlap bench: the select was on during the write
-------------------------------------------------
With the selects moved to the falling edge, the overlap bench read a gain of 0.88 for one cell. Its
select flip-flops start from whatever the operating point gives, and the cell was written at 5 ns,
before their first clock, with its read switches on, so the write was loaded by the amplifier. The
cell is now written at 36 ns, after every flip-flop has been clocked, and the gain is 0.991 again.

Settle bench: the read's bus is no reference for the stored offset
------------------------------------------------------------------
Comparing the bus at the end of the dummy phase with the bus at the end of the read gave 99.8% of
the offset unsettled without any mismatch. During a read the bus also carries the output over the
loop gain (0.22 mV at a 0.5 V output), which the reset does not. The final value of the bus in the
dummy phase is now extrapolated from three equally spaced points, and the share still missing at
the end of the phase is printed.

Intervals bench: a false launch in the second pass
--------------------------------------------------
In the reshaped `intervals` bench the second open-loop pass at ss_cold launched a pulse only 1.9 ns
wide, which shrank along the line and died near stage 26. The operating point before that pass had
settled halfway round the launcher's fire flip-flop and the replica stages that clear it (fire at
0.76 V, endb at 0.70 V), so the pass started with a launch already under way. Holding fire low in the
operating point was not enough: the flip-flop's master latch stayed set, and most runs launched at
0 ns instead of on the clock edge. A transient never rests in either state, so the circuit is not at
fault, but any bench that computes an operating point with the launcher in it can meet them. The bench
now holds endb low in its operating point with `.ic`, which resets the flip-flop, and the pass
releases it at 0 ns.

Intervals bench: sampling instants from a coarse time step
----------------------------------------------------------
With a 100 ps step limit, the bottom-plate gate's 100 ps fall spanned about one time point, and the
linear interpolation of `meas` moved each instant by up to 15 ps in a pattern that changed with
vctrl. One tt mismatch sample read 341 ps^2 where a run at reltol=1e-4 and trtol=1 read 274 ps^2, and
at 50 ps it read 283 ps^2. The bench now limits the step to 25 ps, which read 273.5 ps^2.

Macro bench: a whole run printed no figure
------------------------------------------
The macro bench with the loop started at lock ran to its end at tt in 4,727 CPU seconds, but every
measure failed, because its `save` list left out the supply node that the deck reads its logic
threshold from. The node is saved now; the bench has not been rerun. At that cost, five runs do not
fit a CI run beside the other benches, so the bench is kept in benches/macro.toml for now.

Readout amplifier: the stored offset did not settle
---------------------------------------------------
The ``reset_offset_unsettled`` row read 1.96% and 0.10% at ss_cold and 3.83% and 1.06% at fs_hot in
its two mismatch samples, against 1%. Holding the dummy phase for another 60 ns showed that even these
figures were too kind. In the first ss_cold sample the bus still lacked 14.6% of its final 1.02 mV at
the end of the phase, because it first overshoots and then creeps back, and the extrapolation from
three points took the overshoot for the final value. The reset loop crossed over at 18 MHz with
63 deg of margin at ss_cold, a time constant near 9 ns for a 23 ns dummy phase.

The settle bench now runs the same mismatch sample a second time with the dummy phase held, and
compares the bus at the end of the phase with the held value. We tried the following on the first
ss_cold sample, each figure from the held run:

.. list-table::
   :header-rows: 1

   * - Change
     - Reset loop at ss_cold
     - Offset left unsettled
   * - 150 fF dummy cell
     - 23.7 MHz, 52 deg
     - 17.7%
   * - 200 fF dummy cell
     - 27.8 MHz, 44 deg
     - 4.7%, and the bus still rang 40 ns later
   * - 200 fF dummy cell, 10 kohm between each first-stage output and its Miller cap
     - 33.6 MHz, 70 deg
     - output drifted by 144 mV in the gap before the dummy, because the caps' inner plates kept
       the previous read through the output short
   * - the same with the resistor on the output side and a switch that equalises the inner plates
     - 37 MHz, 71 deg
     - 0.44% and 0.55% at ss_cold, 0.57% and 0.28% at fs_hot (both samples, signoff)

The last is the design now. The larger dummy cell raises the feedback factor in reset only, so the
read loop keeps its own margin, and the series resistor turns the Miller zero into a left half-plane
zero that more than pays for the faster reset loop. Read settling moved from 39.9 to 45.8 ns at
ss_cold and from 42.8 to 47.6 ns at fs_hot.

Detector: reset overlap followed the gate delays
------------------------------------------------
The detector's overlap came from the kit flip-flops' own reset path (NAND, AND and reset to Q), and
``pfd_skew`` gave 195 ps at ff_hot and 437 ps at ss_cold against a 200 to 300 ps window. Gate delays
spread about 2.2 to 1 between those corners, so no gate chain can hold the window. The pump pulses are
now ended by a timer: a NAND of the two flip-flop states whose pull-down is starved by vctrl through a
copy of the stage's starving device, so its ramp is a fixed share of the locked stage delay. The timer
gates both outputs directly, and the flip-flops are reset only after it has run out. The detector
gained a ``vctrl`` port for it.

Detector: the two pump windows differed by 30 to 50 ps
------------------------------------------------------
With the timer in place, the net charge at zero skew was still about 45 ps worth of the down current
at tt and 87 ps at ss_cold. Integrating the current of each switch showed the cause. The timer's slow
ramp reached two output gates with unequal loads, which turned 55 ps apart. The up window is the pulse
on ``up``, one inverter after the gate, and that kit inverter narrowed it by about 20 ps. The ramp is
now squared up by two inverters before the gates, the up gate carries a copy of the down switch's
gate, and the up inverter is built with a strong pull-up. The two charges agree within 0.1 fC at tt.

A version with NOR output gates, meant to cancel the fixed delays of the two paths, was tried and
dropped. At ss_cold the NOR's slow rise cut the up window to 89 ps and the charge curve bent by 26%.

Detector bench: charge read from a source current
-------------------------------------------------
``pfd_skew`` integrated the current of an ideal source on vctrl, and the result was not even monotonic
in skew (0.42 fC at -25 ps, 0.17 fC at +25 ps, ff_hot). The bench now lets the pump charge its own loop
capacitor, reads the step of that node over one comparison at ``reltol=1e-4``, and takes the static
phase error from a straight-line fit. It runs at the locked vctrl of the corner, found by a secant on
four loaded stages fed by the real replica.

Storage row: cells unpowered in the read-back run
-------------------------------------------------
The first read-back run on the extracted row read -0.46 to -0.25 V for a 0.45 V input and -0.36 to
-0.31 V for -0.45 V at tt (gain error 113 to 122%, offset up to 392 mV). The same deck with the row's
schematic failed in the same way, and a short run showed cell 1 still tracking the input after its
write pulse had ended. The row's subcircuit has 109 ports with vdd and vss last, and past about 100
ports ngspice renames a node that shares its name with a parameter (vdd), as the drivers once showed.
Every cell was unpowered. The supplies now come first in the row's port list.

Storage row: read bus coupled the amplifier's outputs into its inputs
---------------------------------------------------------------------
The first drawn row put the bus tracks in the order op, xp, xn, on, each input next to its own output.
Over the 1.9 mm row that is about 115 fF from op to xp, which adds to the cell's 100 fF in the
flip-around read and costs gain at 1% a femtofarad. The bus was redrawn in steps. Each step was checked
on the extracted wiring capacitance of each input to its own output minus its coupling to the other
output, as a share of 100 fF:

==========================================================  ====================================
Change                                                      Coupling
==========================================================  ====================================
op, xp, xn, on under the local tracks                       105%
op, xp, on, xn, op, read switches set apart                 14.4%
the n side's read switches in the order xp, on, op, xn      -2.5%
bus tracks right under the devices, so bus drops are short  0.2%
each bus terminal next to its own gate column               0.01%, but op 1,098 fF and on 645 fF
on, op, xp, on, xn, op (both outputs on two tracks)         -1.0%, xp has on as second neighbour
op, xp, on, vss, on, xn, op (each half shielded by vss)     0.01%
==========================================================  ====================================

The ``bus`` bench of signoff/skavo_store.toml now measures this coupling at every corner, with its own
row, and the read bus capacitance and the xp to xn match beside it.

Storage row: select lines injected into one bottom plate
--------------------------------------------------------
With the cells powered, the read-back on the extracted row gave 6.1 to 6.6% gain error and 39 to
42 mV offset at tt. In the extraction each select pair (read k rising, read k b falling) coupled about
1.2 fF more net charge capacitance into pbot than into nbot, because pbot's track lay next to the select
lines and nbot's did not, and because only pbot's read-switch columns had a select gate column as a
neighbour. During a read the bottom plate sits on the amplifier input, so that charge (about 2 fC for
a 1.8 V step) reads out as roughly 22 mV. The plates' tracks now come first in the order ptop, pbot,
nbot, ntop, and the read switches run op, xp, xn, on (pfets) and on, xp, xn, op (nfets), so each bottom
plate has a select gate next to it. The extracted difference is now 0.4 fF (about 7 mV). The
read-back has not been rerun on this row yet.

Switched rail: the header's drop moved the line
-----------------------------------------------
The first cut of the power-down rail put the line and the write drivers behind hvt headers
(pfet_01v8_hvt, 200 um in the line and 500 um in the array, L=0.15) and met the power-down row with
0.905 uA at ff_hot. But the wake figure at tt went from 47 to 77 ps and the interval spread of the
nominal tt run from 1.8 to 11.7 ps^2. The stages' P starving devices had their sources on the rail
while vctrlp still came from a replica on ``vdd``, so every millivolt of header drop came off their
gate drive. At lock they run about 0.28 V above threshold, and by square law a millivolt then makes
a stage about 3 ps slower. The drop follows the line's activity (2.4 mV on average and 2.6 mV of ripple at
tt, with the launcher's replica stages adding to it at the start of every pulse), so it did not cancel
along the line. We moved vctrlp's replica onto the same rail, so vctrlp follows the drop and the
starving current does not. With the same headers and 3.6 pF (line) and 7.2 pF (array) of MIM
decoupling, the nominal tt spread is 0.90 ps^2 and ``pd`` reads 0.17 uA analog and 0.85 uA in all at
ff_hot.

Wake bench: the lock error came from the step control
-----------------------------------------------------
After the rail was built, the wake figure at tt read 96 ps, and 113 ps in a rerun of the same deck
outside signoff. The period errors after lock were not steady but scattered by about 40 ps rms from
period to period, with little correlation between neighbours. The scatter was the time step's, not
the circuit's. These were the runs at tt, all with the rail built:

.. list-table::
   :header-rows: 1

   * - Change
     - Lock error (worst after 1.6 us)
     - Period errors after 1 us
   * - none (default step, 1 ns limit)
     - 96 ps, 113 ps in a rerun
     - mean 53 ps, 38 ps rms
   * - line header 1000 um instead of 200 um
     - 95 ps
     - mean 56 ps, 32 ps rms
   * - step limited to 100 ps
     - 53 ps
     - mean 29 ps, 20 ps rms
   * - step limited to 25 ps
     - 38 ps
     - 38 ps in every period

The deck without the rail scattered too (18 ps rms at the default step, 26 ps rms at a 100 ps limit),
so its 47 ps was partly luck. The wake bench now limits the step to 25 ps. A run costs 570 to 600 CPU
seconds instead of about 280. The remaining 38 ps is the loop's static error, about 20 ps more than the
mean of the scattered runs without the rail. We have not found where that difference comes from.

Intervals bench: two mismatch samples do not compare across netlists
--------------------------------------------------------------------
With the switched rail, the mean of two mismatch samples of the interval spread went from 256 to 565
ps^2 at tt and from 290 to 568 ps^2 at ss_cold, while the nominal tt run went down from 1.8 to 0.90
ps^2. The kit draws each device's mismatch in netlist order, so every device added ahead of the line
(the headers, the launcher's reset inverter) hands the stages other draws. To check this we added one
unconnected nfet at the top of the deck without the rail: sample 1 went from 274 to 461 ps^2 and its
width ratio from 0.910 to 0.870. Two samples therefore say little about a change that adds devices.
The 40-sample means of ``make mc`` are the comparison, and they have not been rerun with the rail.

Macro bench: every clock edge counted twice
-------------------------------------------
The whole-macro runs never read out 32 cells. In a run at tt with the control signals saved, the
amplifier's reset toggled every period instead of one period in four, each select lasted two periods
and ``valid`` came irregularly, while the same sequencer in Icarus alone, on an ideal clock, read all
32 cells. The input bridge of the d_cosim sequencer had two thresholds (30% and 70% of the supply) and
passed an unknown state between them, and Verilog counts both 0 to x and x to 1 as rising edges, so
every flip-flop was clocked twice on each edge of ``clk_ref``. The bridge now has one threshold at
half the supply.

Macro bench: the line ran again during the readout
--------------------------------------------------
A run with the loop started at lock took 4,727 CPU s at tt. Counting the time points along later runs
showed the readout itself cheap (about 20 points a read) until about 2 us after the capture, and the
running line's rate (about 140 points a period) from then on. With every clock edge counted twice
(above), the sequencer finished its 128 readout periods in 64, resumed, and ran the line again for the
rest of the run. The bench also holds the input sine once its window is written and starts the loop
at each corner's locked vctrl with a wake count of 4 periods, so the line runs for about 230 ns.

Wake-up lock error: the loop gain over the corners
--------------------------------------------------
Attempt 2 was the switched rail with the timer detector and a 25 ps step in ``wake``: the row read 6 ps at tt, 14 at ss_cold, 51 at
ff_hot, 12 at sf_cold and 10 at fs_hot, and the bench's estimate of the loop gain g was 1.02, 0.28,
2.75, 0.52 and 0.44. A gain ten times larger at ff_hot than at ss_cold pointed at the pump, but the
pump is not the cause. Its currents barely move over vctrl 1.00 to 1.10 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Up (uA)
     - Down (uA)
   * - tt
     - 11.05
     - 10.90
   * - ss_cold
     - 8.55
     - 8.59
   * - ff_hot
     - 11.56
     - 11.20
   * - sf_cold
     - 10.33
     - 10.64
   * - fs_hot
     - 10.16
     - 9.94

Each figure holds within 0.3% over the range, so the current spreads only 1.35 to 1 and the small-signal
gain I Kd / C stays near 0.3 to 0.55. The 2.75 at ff_hot is no limit cycle. The bench takes g from the
first period within 400 ps of the final error, and at ff_hot that is an overshoot (-202, +219, +247,
+153, +22, -46 ps) after which the error settles smoothly at -50 ps. The overshoot came from the vctrlp
replica. Its diode holds the 4.3 pF of P starving gates, and a 5 mV step on vctrl moved vctrlp with a
time constant of 27 ns at ff_hot and 18 ns at ss_cold, so while vctrl fell quickly during acquisition
the P half of the line kept slowing it for almost another period. The row's 51 ps at ff_hot is the
static error that remains after lock.

Attempt 3 made the replica three times as strong (N copy 6/2 um, P diode 48/2 um, power-down switch
30/0.15 um), which gives 10 ns at ff_hot and 7 ns at ss_cold for about 50 uA more at ff_hot. The pump's
up source went from 10.5 to 10 um, the diode's own width, because the up side ran 3% strong at ff_hot
where the loop locked 50 ps fast.

.. list-table::
   :header-rows: 1

   * - Figure (wake)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - lock error, attempt 3 (ps)
     - 14
     - 35
     - 48
     - 8
     - 18
   * - g
     - 0.56
     - 0.29
     - 0.81
     - 0.46
     - 0.38
   * - lock period
     - 21
     - 31
     - 19
     - 22
     - 25

After the change the pump gives 11.04 uA up and 11.20 uA down at ff_hot (mismatch -1.8% worst over
1.00 to 1.10 V) and 8.16 uA up and 8.59 uA down at ss_cold (-5.3%). ``pfd_skew`` at ff_hot gives an
overlap of 189 ps and a static error of 21.7 ps (34.2 ps before), with up and down windows of 236 and
224 ps. At ss_cold it gives 264 ps and 32.0 ps (13 ps before), windows
of 359 and 339 ps, so the smaller up source now takes ss_cold past the detector's 30 ps.

The overshoot is gone at every corner (ff_hot now reads -336, -103, -37, -32 ps and creeps to -48 ps),
and the ss_cold lock is as fast as before. The row is met, but only by 2 ps at ff_hot. The trim of the
up source moved ff_hot by 2 ps only and ss_cold by 21 ps, so the ff_hot error does not come from the
pump currents. The detector and pump alone now account for about 22 ps of it, and the remaining
26 ps or so comes from the loop's surroundings in the wake deck (the line, the launcher and the tap
inverters on the switched rail), which ``pfd_skew`` does not contain. We have not found that part yet. At fs_hot the error was still creeping by
about 1 ps every 4 periods at the end of the run.

Attempt 3 is not in the design. Its replica draws 77 uA at tt instead of 23 uA (an operating point at
the locked vctrl), 97 uW more, and the macro run at tt gave 1.414 mW of active power (1.206 mW analog
while running and the sequencer's 0.208 mW bound), so the row would reach about 1.51 mW against 1.5 mW.
The replica's speed is set by its current against the 4.3 pF of P starving gates, so a faster vctrlp
needs either less gate on vctrlp or a driver that does not carry its full current all the time.

Stage bench: a converged search divided by zero
-----------------------------------------------
At the crossing of slow devices with low resistors and capacitors (ss, 1.62 V, -20 C) the stage
bench's secant search hit 1 ns exactly, stopped moving, and its next slope was 0/0, so the run
failed. The search now keeps its value once two steps agree.

Storage row: the first drawing read back far off
------------------------------------------------
A first drawing of the 32 cells, the dummy cell and the read bus in Magic (for the cell before its
switched rail) was DRC clean and matched the schematic in netgen, but the read-back bench on its
extraction gave gain errors of 6.1 to 6.6% and offsets of 39 to 42 mV at tt (two samples; 4.9 to
6.5% and 33 to 37 mV at ss_cold), against 0.8% and 1.9 mV on the schematic. The extracted bus
carries about 695 fF on each amplifier input and 1.3 pF on each output, against the 100 fF that
the schematic estimates, and a bus bench saw 3.9% of an output step coupled to the inputs through
the cells' devices. The select lines also coupled about 1.2 fF more into one bottom plate than the
other (about 22 mV); a later track order cut that estimate to 0.4 fF but was not rerun. The row was
then redrawn for the cell with the switched rail, in the notes that follow.

Bus bench: the 3.9% coupling was a failed operating point
---------------------------------------------------------
The bus bench named its supply node vdd, like the corner's parameter. On the row's instance line of
113 nodes ngspice then failed the operating point ("singular matrix: check node vdd", gmin and source
stepping both failed) and ran the AC analysis about a wrong point. The 3.9% output-to-input coupling
came from there. The schematic gave xp and xn 13% apart in the same bench, which no circuit reason
explained. With the supply node renamed, the schematic gives 33.4 fF on both inputs and no coupling, and
the bench now uses that name.

Storage row: bus load against coupling in the drawing
-----------------------------------------------------
Before redrawing we checked whether the first drawing's read-back error followed the bus load. The
schematic read-back at tt, nominal devices (``signoff sim --schematic --samples 0``, scratch decks with
the loads added to the bus nodes), gave:

=================================================  ==========  ======
Wire load on the bus                               Gain error  Offset
=================================================  ==========  ======
100 fF on each line, as the plan estimates         0.69%       0.54 mV
695 fF on xp and xn                                0.98%       0.56 mV
695 fF on xp and xn, 1,300 fF on op and on         0.96%       0.56 mV
=================================================  ==========  ======

The heavier bus lowers the feedback factor and costs 0.3 points of gain error, and it leaves the offset
alone. The rest of the 6% and 40 mV came from coupling in the drawing. The first redraw (below, 33.3 um
pitch) showed it plainly: every cell read +0.4653 V for 0.45 V and -0.4150 V for -0.45 V, so 2.6% gain
error and a common 25 mV offset (one mismatch sample at tt). The extraction, at the 28.0 um pitch
before the fix, had bp coupling 2.59 fF into pbot and 1.60 fF into nbot, because pbot's drain columns had a bp gate column on both sides and
nbot's on one, and the dummy's short and rstb lines coupled 0.14 and 0.13 fF more into one bus input
than the other. MBN is now flipped, the dummy's bus reset switches sit between MSN fingers, and the read
tier's select tracks come before its plate tracks, so that every plate drop crosses both lines of a
select pair. The extracted bp coupling is now 2.58 and 2.37 fF, and the net select and reset charges
into the two plates and the two inputs agree within 0.02 fF.

Storage row: redrawn toward the plan's bus load
-----------------------------------------------
The row as merged had a 76.7 um pitch (2.56 mm), with every local drop crossing the bus tracks under
the devices. It was redrawn as four tiers of devices, each over its own channel, with the capacitors
under the read tier and the bus on metal3 above it, where only the read switches' drops reach it. Each
step was checked in the ``bus`` bench at tt on the extraction:

==============================================================  =====  ==============  =====  ========
Drawing                                                         Pitch  xp, xn          Match  Feedback
==============================================================  =====  ==============  =====  ========
as merged, bus under the devices (3.87% was the failed point)   76.7   695.1, 697.0    0.27%  no figure
four tiers, bus vss, op, xp, on, vss, on, xn, op, vss           33.3   319.3, 319.3    0.00%  0.40%
inputs nearest the devices, vss, xp, xn, vss, op, on, vss       28.0   226.5, 227.8    0.59%  0.19%
the same bus at 3.0 um pitch instead of 1.6 (not kept)          28.0   216.9, 218.6    0.77%  0.31%
selects ahead of plates, MBN flipped, dummy resets moved        28.0   226.5, 228.0    0.63%  0.12%
==============================================================  =====  ==============  =====  ========

Capacitances are in fF and the pitch in um. Of the 228 fF on xp, 85 fF goes to vss and the substrate,
57 fF to xn beside it on metal3, 9 fF to each output, 11 fF to the cells' bottom plates through the
read switches and 5 fF to vdd. The plan's 100 fF assumed a 25 um pitch and 0.12 fF/um. The tiers need
about 21 um for the capacitor pair and the widest tier, and 5.5 um more for eleven link columns, so the
pitch stays at 28.0 um. A wider bus pitch took only 9 fF off, because the metal3 coupling to xn falls
slowly with spacing, and it raised the output coupling past its row, so it was not kept.

Storage row: read-back on the redrawn row
-----------------------------------------
The read-back bench ran on each redrawn row's extraction (``signoff sim signoff/skavo.toml readback
--samples 2``). Where one sample is given, the other run was stopped because the row had changed:

==================================================  ============  ============  ============  ============
Row                                                 Gain error    Offset        Gain spread   Offset spread
==================================================  ============  ============  ============  ============
first drawing, before the switched rail             6.13, 6.63%   38.6, 42.3    0.68, 0.77%   0.58, 0.71
four tiers, 33.3 um                                 2.58%         26.8          0.21%         0.46
28.0 um, inputs nearest the devices                 2.00%         26.1          0.17%         0.60
selects ahead of plates, MBN flipped, dummy moved   1.99, 1.90%   5.94, 9.92    0.19, 0.18%   0.65, 0.64
vcm beside the plates, MBP and MBN reordered        1.81, 1.91%   0.80, 4.70    0.16, 0.16%   0.37, 0.47
==================================================  ============  ============  ============  ============

All at tt, offsets in mV. The fourth row still read a common offset of about 5 mV on top of the
amplifier's own. The extraction showed bp coupling 2.81 fF into ntop and 0.26 fF into ptop: in the
hold-tie tier the ntop track lay next to the bp track. bp falls as the bottom plates open, and a top
plate kicked at that moment is sampled before its gate can pull it back. The plate tracks now have only
each other, vss and vcm beside them (vcm moved to the read tier's globals and runs beside the plates
elsewhere), MBP and MBN each follow their own input gate, and the plate tracks of a pair start at the
same column. bp now couples 1.96 and 2.00 fF into pbot and nbot, and 1.18 and 1.20 fF into ptop and
ntop, and the mean offset of the two samples fell from 6.7 to 1.7 mV.

The gain error stays near 1.9% against 0.69% on the schematic with its estimated loads, and only 0.3
points of that follow the bus load. The rest is most likely write settling: the top plates carry 43
and 46 fF of wiring (13 fF of it to their own bottom plate), and tgn and bp 45 and 44 fF, against the 2
to 4 fF that the cell's schematic estimates, because those nets run through three tiers.

At ss_cold the extracted row missed: gain error 4.84% in both samples (limit 3) and gain spread 0.97
and 0.99% (limit 0.5), with offsets of 1.25 and 3.89 mV and offset spreads of 0.37 and 0.45 mV. The
cells' gains scatter from 0.952 to 0.972 with no trend along the row, except cells 31 and 32 at 0.99. We
split the cause on the schematic at ss_cold, nominal devices (scratch decks, ``--samples 0``):

==========================================================================  ==========  ===========
Loads added to the schematic                                                Gain error  Gain spread
==========================================================================  ==========  ===========
the extracted bus: 228 fF on xp and xn, 445 fF on op and on                 0.91%       0.11%
the same, and 44, 45, 38, 30 and 33 fF on bp, tgn, tgp, ptop and ntop       2.97%       0.56%
==========================================================================  ==========  ===========

So the bus is not what misses at ss_cold. The wiring that the tiers put on the write driver's nets
and on the top plates slows the write: the gates open later in the 2.9 ns pulse and the top plates
carry more to settle through them. The driver chain and the gates were sized for 2 to 4 fF of wire.
What is left is to shorten those nets (the driver tier next to the write tier, one link for tgp and bp
instead of tracks through three tiers) or to size the drivers for the drawn loads, which costs power,
and then to rerun ss_cold.

Storage row: the write driver's wiring cut in the drawing
--------------------------------------------------------
The ss_cold miss was put down to the wiring on bp, tgp, tgn, ptop and ntop, so we first tried to cut
it in the drawing. In the extraction of cell 16, tgp coupled 11.2 fF into tgn and 6.5 fF into bp.
Both swing against tgp, so that charge is drawn twice over, and most of it came from tracks
on 0.14 um spacing and from tgp's link column between those of bp and tgn. Two changes were drawn:

1. tgp gets a spare slot on each side in every channel, spare slots go between wr, wrb, bp and tgn
   where a channel has room, and tgp's link moves to the end, beside sel, which is quiet through a
   write.
2. The local tracks are drawn 0.2 um wide instead of 0.32, with the vias' own pads where columns
   land.

Both were DRC clean and matched in netgen. The pitch stays at 28.04 um and the bus rows did not move
(226.5 and 227.9 fF at tt), but the lowest channel now uses its last slots, so the row is 1.84 um
taller (86,664 um2). Wiring capacitance per net, cell 16, in fF:

================================  =====  =====  =====  =====  =====  ===========  ==========
Drawing                           bp     tgp    tgn    ptop   ntop   tgp to tgn   tgp to bp
================================  =====  =====  =====  =====  =====  ===========  ==========
as before                         44.2   37.6   45.1   42.7   45.7   11.2         6.5
spare slots around tgp            43.2   32.4   44.1   42.7   45.6   7.4          2.8
and 0.2 um local tracks (kept)    41.4   31.5   42.6   40.5   43.2   7.0          2.5
================================  =====  =====  =====  =====  =====  ===========  ==========

Read-back on each extraction at ss_cold (``signoff sim signoff/skavo.toml readback --corner ss_cold
--samples 2``):

================================  ============  ============  ============  =============
Drawing                           Gain error    Offset        Gain spread   Offset spread
================================  ============  ============  ============  =============
as before                         4.84, 4.84%   1.25, 3.89    0.97, 0.99%   0.37, 0.45
spare slots around tgp            4.81, 4.87%   1.29, 3.81    0.97, 0.99%   0.25, 0.39
and 0.2 um local tracks (kept)    4.81, 4.84%   1.32, 3.44    0.96, 0.97%   0.23, 0.36
================================  ============  ============  ============  =============

Offsets are in mV. At tt the kept drawing reads a gain error of 1.58 and 1.58% (1.81 and 1.91%
before), a gain spread of 0.109 and 0.111%, offsets of 1.46 and 4.16 mV and offset spreads of 0.42
and 0.43 mV. About 16 fF came off the five nets together and the gain error at ss_cold did not move. By
the schematic split (2.06 points for about 190 fF) that cut was worth less than 0.2 points, so the
result agrees with the split, and it shows that trimming tracks will not close the row. Most of
what is left is the length itself. bp and tgn each run a full-width track in three tiers and a link
column through two channels, and every gate and drain drops on its own metal2 column across its
channel. Getting near the 2 to 4 fF the drivers were sized for needs the drivers beside the
switches they drive, which means a different cell plan (for example the driver's last stages in the
write tier, which has about 4 um to spare at this pitch, against about 9 um needed).

We then tried the drivers' last stages wider within the same footprint, each finger no longer than
the dummy's 5 um: MP2 and MN2 from 4 and 2 um to 5 and 2.5 um (bp), MP3 and MN3 from 3 and 1.5 to 5
and 2.5 um (tgp), MP4 and MN4 from 8 and 4 to 10 and 5 um in two fingers (tgn). The row stayed DRC
clean and matched, at the same pitch. At ss_cold it read a gain error of 3.66 and 3.77%, a gain spread
of 0.59 and 0.63%, offsets of 1.67 and 4.14 mV and offset spreads of 0.50 and 0.51 mV. Both rows are
still missed, although the gain error follows the drivers' strength far more than it followed the
trimmed wiring. We did not keep the sizes. The active power row was not rerun on them (the macro
bench is budgeted at an hour), and the extra gate and junction charge of every write would come
out of the 85 uW left under the 1.5 mW limit. Stronger drivers beyond this need a wider tier, and so a
longer row and a heavier bus.

Intervals bench: the second pass at sf_cold started half switched
-----------------------------------------------------------------
In the CI run after the switched rails were built, 17 of the 40 sf_cold mismatch runs of
``intervals`` printed no spread. In each, the first pass missed the 32 ns line sum and the second
pass, at the corrected vctrl, computed an operating point with the line half switched: vctrlp at
0.56 V instead of about 0.2 V and the detector's tap-16 inverter at 0.78 V. Tap 32 then fell before
tap 0 and the pass found no edges. The failing sample 7 of an 8-sample sf_cold run showed the cause:
the bench buffers of ``clk_ref`` and ``run``, whose inputs sit at the rail, stood at 0.77 V with
every node of the line near vdd/2, which is no solution of the circuit. With ``bypass=1`` ngspice
skips a device's evaluation when its terminals move little, and the operating point stopped there.
The same deck with bypass off found the right point in both passes (spread 566 ps^2) for about 30%
more analysis time. The bench now runs with bypass off, and 16 sf_cold samples all gave a value
(mean 529 ps^2).

Loop bench: memory set by the device count
------------------------------------------
The loop bench peaks at 3.4 GB, over the 2 GB aim, and an operating point alone took 3.1 GB, with
or without KLU. Its save list was already short: the memory comes from its four configurations,
each with a 32-cell bus, about 0.7 MB for each kit transistor in ngspice. The bench now measures
all four loops on one amplifier and one bus, changing the configuration with ``alter`` between AC
runs: the differential loop is opened at the inputs as before, and closed again for the two
common-mode loops, which are measured by a series source at their gates. A first try measured the
differential loop by a series source too and gave 138 degrees against 87 at tt, because the bus and
the input pair have impedances of the same order there, so that loop keeps its break and the
stand-in amplifier. The run now peaks at 886 MB, and the four phase margins agree with the old bench
within 0.3 degrees at every corner (read 87.0, 83.7, 83.3, 86.6, 82.7 at tt, ss_cold, ff_hot, sf_cold,
fs_hot). The planted Miller fault still reads 20 degrees at tt.

make typ: no operating point on the design with switched rails
--------------------------------------------------------------
The run from power-down release converged before the rails were built. On the present design
gmin stepping, source stepping and then the transient operating point all fail, with pd high or
low at the start, and with the parked vctrl and the detector's reset given as initial conditions
the transient operating point ran for 14 CPU minutes without ending. With pd high from the start
the operating point still fails. Started running from the lock value instead, as the macro bench
starts, with the detector's flip-flops reset in the operating point and pd asserted at 20 ns, the
operating point converged (true gmin stepping) and the transient ran. That run was stopped by a
10,000 s time-out given in the shell after about 2.8 CPU hours, before it ended, so make typ still
has no figure.

Sequencer bench on the routed netlist: races through the clock tree
------------------------------------------------------------------
The sequencer bench passes on the RTL and on the Yosys netlist with unit delays, but on the routed
netlist of the OpenROAD flow it gave 69,049 failures: the readout started one period early. With
every cell at 0.01 ns, the clock buffers that the tree inserted delay some flip-flops' clocks by
more than a flip-flop's own delay, so the trigger synchronizer's second stage took the first stage's
new value on the same edge. This is the unit-delay model, not the circuit (the flow's hold slack is
positive at both corners). The routed netlist needs the flow's delays in SDF to be simulated; the
flow bench does not run it.

Detector: overlap spread wider than its window
----------------------------------------------
With the N-starved timer, ``pfd_skew`` gave an overlap of 207 tt, 262 ss_cold, 186 ff_hot, 290 sf_cold
and 177 fs_hot ps. That spread (1.64 to 1) is wider than the 200 to 300 ps window, so no trim of the
timer could centre it. We timed each node of the detector at zero skew and found two causes.

The timer had only the N half of a line stage. The line locks the sum of one N-starved and one
P-starved transition, and the two halves trade places with the skew of the process: at fs_hot the
N half of a stage takes about 720 ps of the 1 ns and at sf_cold about 490 ps. A timer starved on one
side alone therefore ran short at fs_hot and long at sf_cold. The second cause was the kit gates
on the closing edge (the squaring inverters and the output NAND's pull-up), which no gate on the
opening edge matched. They made the overlap some 70 ps longer at ss_cold than at ff_hot.

The timer now ends with a P-starved inverter (the stage's switches and 8/1 um P starving device,
on vsw with vctrlp), after a NAND starved by two copies of the stage's 1/1 um N device. Each ramp is
sensed by a switch threshold, as in the line. The detector gained a ``vctrlp`` port, which the DLL
and the ``intervals`` and ``pfd_skew`` benches now connect. Each flip-flop output passes an inv_1
and an inv_4 before its output gate, as the timer's end passes its starved inverter and an inv_4,
and the output gates are nand2_2. A small gate load on the P-starved node sets the overlap.
A load added on the NAND's output lengthened the overlap by nearly the same amount at every corner
(5 fF gave 246 to 269 ps more, in single runs of the bench's circuit at zero skew), which showed
that the starved ramps themselves track the line and that the spread came from the parts around
them.

The overlap then met its window, but the static error at ff_hot grew from 34 to 41 ps. The net
charge at zero skew rises with the strength of the pfets (positive at ff_hot and sf_cold, negative
at ss_cold), and the pump's up source was 5% wider than its bias diode. Back at the diode's width
the up source runs 1.8 to 7.7% weaker than the down source in DC (``pump``), but the charge of a
comparison balances better. The static error at ss_cold rose from 4 to 23 ps. We have not found
which switching charge gives the rest of the ff_hot error.

.. list-table::
   :header-rows: 1

   * - Change
     - Overlap, ps (tt, ss_cold, ff_hot, sf_cold, fs_hot)
     - Static error, ps
   * - none (N-starved timer, up source 10.5 um)
     - 207, 262, 186, 290, 177
     - 1.6, 13, 34, 12, 13
   * - P-starved half, matched opening gates, two N starving copies
     - 230, 255, 247, 269, 234
     - 11, 4, 41, 15, 9
   * - the same, up source 10 um
     - 230, 255, 247, 269, 234
     - 5.0, 23, 26, 2.1, 8.5

All figures are from ``pfd_skew`` with ``signoff sim``. The first row is the design before this
change.

With the last row, ``wake`` read 13 ps at tt (6 ps before) and 52 ps at ff_hot (51 ps before), and
``pd`` read 0.9996 uA at ff_hot. At ff_hot the loop settles with a steady error of -52 ps while
``pfd_skew`` gives -26 ps, so half of the wake-up figure there comes from outside the detector and
pump as the bench sees them.

Drivers: edges past 8 ns at the crossing corners
------------------------------------------------
The select and reset edges must come 3 to 8 ns after the reference edge, so that the SAR keeps its
hold time and the read still settles before ``valid`` falls. With the delays taken from RC ramps
(res_high_po into cap_mim) the dummy cell connected 9.3 ns after the edge at tt, and the last edge
reached 10.5 ns at ff_rc_high and 10.4 ns at ss_rc_low. The resistors and capacitors move with their
own corners, which the line and the amplifier do not follow. We now take every delay from a ramp
driven by an inverter with the line stage's starved devices on the held vctrl and vctrlp, so its
current is the one that gives a stage its locked 1 ns at every corner. The attempts, from
``overlap`` over the five corners and the three crossing corners (first and last edge after the
reference edge, and the shortest short):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Edges, ns
     - Short, ns
     - What it gave
   * - 0
     - RC ramps, as built before
     - 3.9 to 9.3 tt; 3.5 to 10.5 at the crossing corners
     - 2.2 tt
     - the last edges miss 8 ns
   * - 1
     - starved ramps: a pair for ``early``, one for ``late`` and one for the short
     - 3.81 to 7.39, and 3.81 to 7.37 at the crossing corners
     - 1.09 (fs_hot)
     - every edge met, but ``settle`` at ss_cold left 9.3 and 8.2% of the offset unsettled (1%
       limit) and 0.90 mV of history, with a 1.1 ns short
   * - 2
     - amplifier equalisers from 4 to 8 um, the short near 1.6 ns, ``early`` shortened
     - see the README (3.5 to 7.6)
     - 1.47 (fs_hot)
     - met, with ``settle`` as before

The short of attempt 1 was too brief for the amplifier. At the end of a 1.1 ns short at ss_cold the
Miller capacitors' inner plates still held 42 mV of the previous read, because the 4 um equaliser
between them clears 0.5 V with a time constant near 0.5 ns. A 2 ns short left 1.0 and 1.45% of the
offset, a 3 ns short 0.36 and 0.59%, but 3 ns does not fit between a select that falls after 3 ns, a
1 ns gap and a dummy connected by 8 ns. With 8 um equalisers a 1.6 ns short leaves 0.05 and 0.22%.
The wider equalisers left every phase margin of ``loop`` within 0.1 deg of the CI run.

A single ramp for each delay would have been cheaper, but at tt the N-starved ramp takes 1.8 times
as long as the P-starved one, because the line's starving currents are not equal (the stage hides
this by passing one of each), and the ratio moves with the corner. So ``early``, which sets both
the select's fall and the dummy's release, is a pair, and ``late`` uses its short P-starved edge
where the short follows the select and its long N-starved edge where the select follows the dummy.

The bench's off gap used to run from the select's fall to the dummy's connection. The short turns on
first, so the gap is now taken to the short.

Storage row: the extraction in the whole macro
----------------------------------------------
With the drawn row's extraction in every bench (before the last wiring cut), the macro at tt read
1.99 mW of active power against 1.415 mW on the schematic, and 33.3 dB against 49.3 dB. The extra
1.78 mW while running (1.21 mW before) is the write drivers charging about 190 fF more a cell each
period: 32 cells times 190 fF times (1.8 V) squared at 31.25 MHz is 0.62 mW. The line's taps also
drive the drawn write nets, so the loop moved vctrl from the macro's starting value of 1.027 V to
1.117 V within its four wake periods, and the capture came before it settled. The design's benches
therefore simulate the row's schematic with its wire estimates again, and the drawing stays in its own
configuration until the drivers sit beside the switches they drive.

Power-down: the write gates tied the inputs to vcm
--------------------------------------------------
With ``inp`` at 0.85 V and ``inn`` at 0.35 V, the ``pd`` bench at ff_hot drew 395 uA into ``inp``,
24 uA out of ``inn`` and 371 uA out of ``vcm`` (signoff sim, nominal). The bench had held both inputs
at ``vcm`` and counted only ``vdd``, so it read 1.0 uA. Each cell's park clamp pulled ``tgp`` low,
which turned the write gate's pfet on, while the hold tie held the input plates at ``vcm``. The
``tgp`` stage now runs from the always-on ``vdd`` with no clamp: ``bp`` is clamped low, so ``tgp`` is
driven high and both write gates are off. The bench now drives opposite full-scale inputs and counts
every pin, and reads 0.32 uA analog, 1.00 uA with the logic.

Read-back: the line's narrow last pulses write the end of the row short
-----------------------------------------------------------------------
Written with pulses tapered like the line's (2.98 ns at cell 1 down to 2.41 ns at cell 32 at tt), the
read-back gain error rose to 3.94 and 3.97% on two samples at tt and the gain spread to 0.90%, where a
fixed 2.9 ns pulse had given 0.81% and 0.04% (signoff sim). At ss_cold, with 2.60 ns at the end, both
rows were still met (2.56% and 0.44%). The bench with one pulse width for every cell had hidden it.
The two read-back gain rows are pending; the write path must settle within the narrowest last-stage
pulse, or the line must keep its pulse wider to the end.

CI time: the sum of the runs' CPU is over 400 minutes
-----------------------------------------------------
The benches were cut for a machine twice as slow: ``intervals`` starts every corner at its lock with
one pass on a 33 ps step, with bypass after an operating point solved without it (33 s median a run
over 40 samples at tt, from 47 s for one pass and 66 s for the two passes that ss_cold needed).
``macro`` runs 4.23 us instead of 4.4 us with the trigger's second edge gone (90,747 Newton
iterations against 114,649 at tt). ``wake`` could not be cut: a 32 ps step moved its figure from 49
to 59 ps at ff_hot, trtol=7 with bypass from 49 to 237 ps, and ngspice keeps the analysis line's
step limit through a stop and resume. ``readback`` on tapered pulses takes 258 to 511 s a run. The whole CI run
on a clean clone of c687449 took 374.7 CPU minutes and 61.1 minutes of wall time with other runs
sharing the machine at first, which with the model's and the agreement's 80 budgeted minutes is 55
over the 400 allowed. What is left is in the read-back's writes (about 6,500 iterations each, where
the cells sample while their neighbours' kicks settle) and the drivers' cascaded edges, and in the
line's points per nanosecond in ``intervals`` and ``wake``.

Macro bench: the running power was averaged over a clipped window
-----------------------------------------------------------------
The running power was averaged from 256 ns before ``ready`` rose, a negative time, so ngspice clipped
the window to the run's first 134 ns, which held the 5 ns before the first edge and the line's first
period. The README's earlier figure of 1.209 mW analog while running came from that window; every steady period of the
same run reads 1.265 to 1.269 mW at tt. The window is now two periods from ``ready``'s rise, and the
CI run of c687449 gives 1.267 mW.

Readout amplifier: latched at the supply after a cold power-up
--------------------------------------------------------------
After a 10 us supply ramp from 0 V with park held, the read bus floated at 1.51 and 1.47 V (ss_cold)
when park fell. The only tie to ``vcm`` was a pair of 1/0.15 um nfets in the dummy, closed for the
drivers' short, which against the bus's 1 pF or so left it far above ``vcm``. With its gates that high
the pfet input pair carried too little current, the second stage pulled both outputs to the supply,
and the dummy's flip-around coupled the outputs back into the bus, so the amplifier latched there.
``powerup`` read an output common mode 1020 mV off ``vcm`` at ss_cold and 101 mV off at tt, where the
bus common mode during cell 1's read was still 502 mV high (signoff sim, nominal). No other bench saw
it: ``settle`` then set the bus through an ideal bench switch (it now relies on the amplifier's own
tie), and ``macro`` and ``readback`` start from an operating point. The amplifier now holds its inputs at ``vcm`` in power-down (1/0.15 um nfets on
``pd``) and ties them to ``vcm`` through 8/0.15 um lvt nfets during the short, in place of the dummy's
pair. ``powerup`` reads 14.3, 10.2, 13.6, 5.9 and 19.6 mV (tt, ss_cold, ff_hot, sf_cold, fs_hot).
The first short after release is under 1 ns wide, because the drivers' ramps still run on the parked
``vctrl``, so the power-down tie does the restoring at wake-up. With the bus forced to 1.43 and 1.01 V
until 1 ns before release, against that tie, ss_cold read 53.6 mV off on cell 1 and 3 mV off at cell
2's reset (signoff sim on a changed copy of the bench, not committed).
In the CI run of af0333b the macro's SNDR reads 46.0, 41.0, 49.9, 46.3 and 43.6 dB against 46.7, 41.4,
51.7, 48.4 and 44.2 dB before the change, still above the limits; the cause of the drop was not traced.

Wake-up lock error: the park switch leaked into the loop capacitor
------------------------------------------------------------------
The ``wake`` bench fed ``iref`` from an ideal 10 uA source with 1 Mohm to ``vdd``, which gave the
pin 11.24 uA at ff_hot, and its 49.4 ps there sat inside a step error of several picoseconds. Fed the
datasheet's 10 uA from a pfet mirror on ``vdd`` (L=2, W=10 um), the bench read 57.8 ps at ff_hot at
a 25 ps step and 56.7 ps at 12.5 ps, and 55.7 ps at reltol=1e-4 and 25 ps (the settings below), over the 50 ps row
(signoff sim, nominal).

The cause is the pump's park switch, the 2/0.15 um pfet that pulls ``vctrl`` to ``vdd`` in
power-down. While the loop runs its gate is at ``vdd`` and it leaks into ``vctrl``: 11.8 nA at ff_hot
(operating point at the lock, vctrl 1.024 V), 4.0 nA at fs_hot and 23 pA at tt. Over a 32 ns period
that is 0.38 fC, which the detector must take back with a net down window of about 38 ps every period
(the fix below moved the figure from 55.7 to 17.8 ps). ``pfd_skew`` reads the loop capacitor's step over 20 ns, so it counted 20/32 of
the leakage as the detector's: its 26.0 ps at ff_hot was mostly this. The tap inverters and the
detector's input buffers add nothing: in the loop at ff_hot the error reads -23 ps at the taps, -24
ps at the tap inverters' outputs, -25 ps at the flip-flop clocks and -24 ps between the flip-flop
outputs (one run after the fix, 25 ps step, reltol=2e-3).

The switch is now a pfet_01v8_hvt of the same size, which leaks 6.7 pA at ff_hot. ``pfd_skew`` gives
4.3 ps at ff_hot (26.0 before) and 15.4 ps at fs_hot (8.5 before, where the leakage had offset the
detector's own error); tt, ss_cold and sf_cold are unchanged.

The figure also depended on the Newton tolerance. At the project's reltol=2e-3 the ff_hot figure
after the fix read 24.1, 20.2 and 29.6 ps at 25, 12.5 and 6.25 ps maximum steps, each steady from
period to period, so no step was fine enough. At reltol=1e-4 it reads 17.8, 17.6 and 17.0 ps at the same
steps, and ``wake`` now runs at reltol=1e-4 and a 25 ps step. The remaining 13 ps or so between the
loop and ``pfd_skew`` at ff_hot was not traced further.

At ss_cold the mirror delivers 6.26 uA, because the pin must rise above ``vdd`` to take 10 uA there
(datasheet, ports), so the pump runs on less current: the loop stays within 50 ps from period 44 and
reads 29.2 ps (signoff sim, nominal).

In the CI run of 81df912 the macro's SNDR reads 45.0, 40.5, 42.6, 46.8 and 42.8 dB (tt, ss_cold,
ff_hot, sf_cold, fs_hot) against 46.0, 41.0, 49.9, 46.3 and 43.6 dB in the run of af0333b, all above
their limits; every other row outside ``wake`` reads as before. At ff_hot ``vctrl`` stood at 1.0248 V
when ``ready`` rose, against the 1.0225 V that the macro bench starts from and ``wake`` settles at,
so with the bench's shortened wake the loop was still moving during the capture. The drop was not
traced further.
