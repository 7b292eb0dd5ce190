Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through it by hand. A second review of the plan added five cases (C1 to C5 below). This table keeps each
serious finding, the fix that was taken, and the test or run that covers it. Figures are on the
schematic; the corner and run that made each one are given in the README's results and in
doc/datasheet.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rise and fall delays of a stage are equal only if both inverters carry the same load. With the
       tap carrying twice the inner load, the pulse loses about 110 ps a stage at fs_hot and dies near
       stage 27.
     - Serious
     - Two identical inverters. The inner node carries a copy of the tap load (two tap inverters and
       the 5 fF wire estimate), and every tap sees the same load.
     - ``stage`` bench at every corner (rise minus fall at the 1 ns point, and the ratio of the two
       nodes' edge rates); ``intervals`` prints the width ratio at every corner; ``macro`` at every
       corner.
   * - R2
     - A detector whose outputs never overlap has a dead zone of 80 to 110 ps at ss_cold, above the
       50 ps wake-up limit.
     - Serious
     - Reset flip-flops whose outputs are ended together by a timer with an N-starved and a
       P-starved half like a line stage, so both pump windows are open for 200 to 300 ps at lock
       (230 to 269 ps over the corners) and the static error is under 30 ps (23 ps worst, ss_cold).
       Pump currents matched within 10% (7.7% worst, sf_cold).
     - ``pfd_skew`` at the locked vctrl of each corner (net charge against skew from -100 to +100 ps,
       overlap, static phase error); ``pump`` (up against down current over vctrl 1.00 to 1.10 V);
       ``wake`` at every corner.
   * - R3
     - With a loop gain of 0.1 per period, lock from the parked node takes 46 to 57 periods, against 50
       periods in 1.6 us.
     - Serious
     - Loop gain between 0.3 and 0.8 at lock at every corner, lock shown by transient.
     - ``wake`` at every corner prints the lock period and the loop gain.
   * - R4
     - A pfet_01v8 input pair has no headroom at a 0.6 V input and 1.62 V.
     - Serious
     - pfet_01v8_lvt input pair, tails sized for a low saturation voltage.
     - ``amp_op`` at ss_cold and sf_cold prints Vds minus Vdsat of the amplifier's devices; ``settle``
       and ``loop`` at every corner.
   * - R5
     - With the inputs tied to vcm in reset, the output offset is the input offset times the bus gain of
       about 12, 4 to 11 mV one sigma.
     - Serious
     - Reset in the read configuration through a dummy cell, so the bus stores the offset. Input pair
       of 160 um2 each.
     - ``readback`` on its mismatch samples prints each cell's offset at every corner.
   * - R6
     - Parking vctrl at the fast end turns the vctrlp replica fully on in power-down.
     - Serious
     - Series power-down switch in the replica branch, vctrlp parked at vss.
     - ``pd`` at ff_hot prints the analog current, the parked control voltages and the logic leakage.
   * - R7
     - A select that turns on before the reset switches are off discharges the cell (5% for 10 ps of
       overlap).
     - Serious
     - Registered one-hot selects and non-overlapping drivers at the array's edge, at least 1 ns each
       way.
     - ``overlap`` bench (skew swept by plus and minus 1 ns, and the drivers' own gaps at every
       corner); ``readback`` with the sequencer's timing.
   * - R8
     - The plan's CPU estimate was low by a factor of 2 to 4.
     - Serious
     - Secant search in ``intervals``, the loop started near lock in ``readback``, a quiet line during
       readout, one sine capture in ``macro``.
     - CPU of one line pass and of a 1 us macro slice, and the wall time of the whole sign-off run, in
       the README.
   * - R13
     - A unity-gain reset raises the feedback factor to one, where the amplifier compensated for 0.08
       has almost no phase margin.
     - Serious
     - Reset through the dummy cell, in the same loop as a read.
     - ``loop`` prints the reset configuration's phase margin; ``readback`` prints per-cell offsets.
   * - C1
     - A reset that does not settle in its 32 ns leaves part of the previous output, which the next read
       multiplies by the bus gain.
     - Serious
     - At the start of each reset a short pulse closes the output short, ties the bus to vcm and
       equalises the first-stage outputs, so the Miller capacitors lose the previous read; then the
       dummy cell connects. A bus left floating at power-up latched the amplifier at the supply, so
       the amplifier holds its inputs at vcm in power-down and its short ties are 8 um wide.
     - ``settle`` reads three cells, the last two equal but after opposite full-scale reads, and prints
       what the reset leaves (history_mv). ``powerup`` reads cell 1 after a 10 us supply ramp from
       0 V.
   * - C2
     - Releasing rst_n with pd low could leave the loop capacitor empty and every stage off, with ready
       high.
     - Serious
     - The sequencer's park output drives every analog power-down. It is set asynchronously by pd or
       rst_n and released on the second clock edge after both, so the control node is parked at the
       fast end whenever rst_n is low.
     - The sequencer RTL (park follows rst_n as it follows pd); ``wake_empty`` starts from an empty
       loop capacitor with pd low, rebuilds park, run and hold from kit flip-flops as the sequencer
       makes them, and prints the wake-up figure: it locks at every corner, with 38 tt, 58 ss_cold,
       101 ff_hot, 115 sf_cold and 39 fs_hot ps after 1.6 us (signoff sim, listed as open).
   * - C3
     - Back-to-back triggers let the loop go without a comparison for many readouts.
     - Serious
     - After each readout, ready stays low for 16 reference periods while the loop runs.
     - ``logic``: a trigger held high across ready captures back to back, and every ready after a
       readout must come exactly 16 periods after run returns; 0 failures on the RTL and on the
       synthesized netlist (signoff sim).
   * - C4
     - The select fell on the same clock edge as valid, so the SAR's sampling edge had no hold time.
     - Serious
     - The drivers take their timing from ``amp_reset`` through ramps starved by the line's held
       ``vctrl`` and ``vctrlp``, so the select falls 3.5 to 3.9 ns after the reference edge while
       ``valid`` falls on it, and every select and reset edge lands 3.5 to 7.7 ns after it. The
       sequencer's selects only name the cell and change in the middle of the reset period.
     - ``overlap`` prints every edge's delay after the reference edge (the select's fall is the SAR
       hold time) and the gaps, at the five corners and the three crossing corners; ``readback``
       samples at the clock edge with the selects falling later.
   * - C5
     - Every DC capture and the 62.5 MHz sine rewrite each cell with the same value, so an incomplete
       write is invisible.
     - Serious
     - ``readback`` holds the input at the opposite full-scale level until just before the last launch,
       so one write must take each cell the whole way.
     - ``readback`` at every corner.
   * - D1
     - The bus starts each dummy phase at vcm and must settle to the voltage that holds the amplifier's
       offset. With a settling time constant near 8 ns and a 25 ns dummy phase at ss_cold, about 4%
       is left, and the output offset grows to 1.5 times the input offset.
     - Serious
     - The dummy cell is 200 fF, twice a cell, which doubles the reset loop's feedback factor, and a
       resistor of about 10 kohm in series with each Miller capacitor keeps its margin (reset loop
       37 MHz and 71 deg at ss_cold). The drivers' dummy phase is at least 28 ns.
     - ``settle`` on two fixed-seed mismatch instances at ss_cold and fs_hot prints the share of the
       offset left unsettled (row ``reset_offset_unsettled``, at most 1%); the read-back rows.
   * - D2
     - A clamp that holds a switched-rail output high back-feeds the rail through the pfet that
       drives it.
     - Serious
     - Two switched rails behind hvt headers opened by ``park``: one for the line, its tap loads, the
       launcher's gate and replica stages, the detector's tap inverters and the vctrlp replica, one
       for the cells' write drivers and the select drivers' delay ramps. Every net that leaves a rail
       is clamped low by ``park`` (the detector's tap inverter outputs, each cell's bottom-plate and
       write-gate drives, the drivers' three delayed signals) or ends in a NOR with ``park`` (the
       launcher's end-of-pulse gate). Every pfet well stays on ``vdd``.
     - ``pd`` at ff_hot drives ``inp`` and ``inn`` at 0.85 and 0.35 V and counts the current of
       every pin (``vdd``, ``inp``, ``inn``, ``vcm``, ``iref``, ``outp``, ``outn``) by magnitude:
       0.32 uA analog, 1.00 uA with the logic, the rails at 0.23 and 0.45 V (signoff sim, nominal).
   * - D3
     - ``trigger``, ``pd`` and ``rst_n`` reached several flip-flops at once, so an edge not timed to
       ``clk_ref`` could split the state.
     - Serious
     - ``trigger`` passes a two-flip-flop synchronizer; ``pd`` and ``rst_n`` pass a reset synchronizer
       that asserts at once and releases on the second reference edge, as ``park``.
     - ``logic``: 400 random scenarios put ``trigger``, ``pd`` and ``rst_n`` at random phases against
       ``clk_ref`` in every state, against a cycle model of the sequencer; 0 failures on the RTL and on
       the synthesized netlist with unit delays (signoff sim).
   * - D4
     - The bench budgets did not add up and ignored the measured rates.
     - Serious
     - Every bench timed at tt and reshaped (one open-loop pass in ``intervals``, kit-cell write pulses
       in ``readback``, the loop started at lock in ``macro``); every bench prints its CPU.
     - The README's table of CPU a run and the wall time of the CI run.
   * - D5
     - A decoder output can glitch when the index and its enable change on the same edge.
     - Minor
     - The index changes on the falling edge in the middle of the reset period, at least 8 ns after
       the drivers' select enable fell and 16 ns before it rises.
     - ``overlap`` and ``readback`` with that timing; ``logic`` fails any select that rises while
       ``amp_reset`` is low or less than half a period after it rose, on the RTL and on the Yosys
       netlist with unit delays (0 failures). The routed netlist is not simulated: with unit delays its
       clock buffers let data race through the trigger synchronizer, and the flow writes no SDF yet.
   * - D6
     - Gate delays spread 2.7 to 1 over the corners, too much for a 3 to 5 ns window. The RC ramps
       that replaced them followed the resistor and capacitor corners and reached 10.5 ns.
     - Minor
     - A 3 to 8 ns window. Each delay is a ramp from an inverter with the line stage's starved devices
       on the held ``vctrl`` and ``vctrlp``, whose current gives the line its locked 1 ns stage at
       every corner, so the edges spread only 3.5 to 7.7 ns. The amplifier's equalisers are 8 um, so
       that the 1.5 ns short this leaves clears the Miller capacitors. Settling is measured to the
       SAR's edge.
     - ``overlap`` at the five corners and the three crossing corners; ``settle`` with the drivers'
       shortest short and dummy phase.
   * - D7
     - Cells 31 and 32 sample 4 to 5 ns after the stop edge, where the first reset used to switch.
     - Minor
     - The amplifier stays in reset from the start of the run to the first read, so nothing switches
       at the array at the stop edge.
     - ``readback`` reads cells 31 and 32 with the sequencer's timing.
   * - D8
     - The launcher's retiming flip-flop had no reset, so a launch could come before the rail is up.
     - Minor
     - The retiming flip-flop is reset by ``park``, and the fire flip-flop is cleared through the NOR
       of the end-of-pulse signal and ``park``.
     - ``wake`` prints the line's rail at the first launch (``vsw_first_launch_v``).
   * - D9
     - An input above 1.2 V single-ended pushes the floating bottom plate below ground.
     - Minor
     - Stated in the datasheet as overrange behaviour.
     - None needed.
   * - D10
     - The write drivers take about 0.65 mW at tt, not 0.4 mW.
     - Minor
     - Budget corrected.
     - ``macro`` prints the supply power while running and while reading.
   * - E1
     - In power-down each cell's clamp pulled ``tgp`` low, which turned the write gate's pfet on, while
       the hold tie held the input plates at ``vcm``. With ``inp`` at 0.85 V and ``inn`` at 0.35 V at
       ff_hot the macro drew 395 uA into ``inp``, 24 uA out of ``inn`` and 371 uA out of ``vcm``
       (``pd`` as it is now, run on the cell before the fix, signoff sim, nominal).
     - Serious
     - The ``tgp`` stage runs from the always-on ``vdd``, and its clamp is gone. In power-down
       ``bp`` is clamped low, so ``tgp`` is driven high and ``tgn`` low, and both write gates of every
       cell are off. The read switches, the bottom-plate switches and the output short are off too,
       and the amplifier ties only its own inputs to ``vcm``.
     - ``pd`` at ff_hot with opposite full-scale inputs, every pin counted: 6 pA into ``inp``,
       42 pA out of ``inn``, 1.2 nA at ``vcm`` (signoff sim, nominal). With the outputs held at 0.85
       and 0.35 V instead of floating on their loads, 1.37 uA flows from ``outp`` to ``outn``. The path was
       not traced; the off output short (a 20 um lvt device) is the widest device between them. The
       datasheet asks the SAR not to hold its plates apart in power-down.

   * - E2
     - Three cells track at once, and each write start draws charge from the input lines just before
       the cell two stages back samples. A read-back bench that writes every cell with one 2.9 ns
       pulse hides how this grows along the row as the line's pulse narrows, and cells 31 and 32 had
       no written successor.
     - Serious
     - Two more line stages after stage 32 write two dummy cells on ``inp`` and ``inn``, so cells 31
       and 32 have written neighbours. ``readback`` writes with pulses tapered from each corner's mean
       first-stage width to the narrowest last-stage width of ``intervals`` and prints the gain of
       every cell. The cause itself is not mended: the gain falls from about cell 16 to cell 32, and
       the two gain rows are pending.
     - ``readback`` at every corner, five samples (CI run): gain error up to 5.64% at tt, gain spread
       up to 1.38% at fs_hot, missed; ``write_path`` prints both write leads at every corner
       (signoff sim, nominal), and the k+2 lead is under four write time constants at ss_cold and
       fs_hot while the k+3 write starts before the cell samples at every corner.
   * - e3
     - A read-back pulse width typed from one CI run goes stale when the line changes.
     - Minor
     - ``intervals`` prints the last stage's width, and the read-back's last width at each corner is
       the narrowest of those 40 samples, rounded down to 10 ps.
     - Own rows ``last_stage_width_tt`` to ``last_stage_width_fs_hot`` hold every sample's last-stage
       width at or above that corner's read-back width (CI run: 2.390, 2.553, 2.371, 2.553 and
       2.293 ns against 2.38, 2.55, 2.37, 2.55 and 2.29).
   * - E3
     - Fed a real 10 uA, ``wake`` read 55.7 ps at ff_hot, its margin inside the step error: the
       pump's park pfet leaked 11.8 nA into ``vctrl``.
     - Serious
     - Park pfet hvt; ``wake`` at reltol=1e-4.
     - ``wake`` at every corner, own row ``wake_up_margin``; halving its step moves ff_hot 0.2 ps.
   * - E5
     - On the extracted row, at its own lock, the write pulse at tt is about twice as wide at tap 32
       as at tap 1.
     - Serious
     - Not made; stated in the README.
     - None yet; pending ``layout_array``.
