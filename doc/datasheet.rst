Skavo datasheet
===============

Skavo samples a differential input at 1 GS/s into 32 cells, holds the 32 ns window and reads it out
cell by cell into a SAR converter's 1.5 pF capacitor DAC. Figures and the runs that made them are in
the README's results table; this page gives the interface.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``inp``, ``inn``
     - analog in
     - 1 Vpp differential full scale around 0.6 V
   * - ``vcm``
     - analog in
     - 0.6 V reference for the bottom plates and the amplifier's output common mode
   * - ``iref``
     - analog in
     - 10 uA into the macro, high impedance in power-down. At ss_cold the bias's power-down switch
       in series with this pin sits at its threshold, so the pin must rise above ``vdd`` to take the
       full 10 uA, and a source on the macro's own supply delivers less there. The wake-up and
       power-up figures were measured with a pfet mirror on ``vdd`` (6.26 uA at ss_cold in the
       wake-up bench); the other ss_cold figures were measured with an ideal current source.
   * - ``outp``, ``outn``
     - analog out
     - readout, 1.5 pF on each
   * - ``clk_ref``
     - digital in
     - 31.25 MHz reference
   * - ``rst_n``
     - digital in
     - reset of the sequencer, active low; asserts at once and parks the line like ``pd``; its release
       passes a two-flip-flop synchronizer, so ``park`` falls at the second rising edge of
       ``clk_ref`` after both ``rst_n`` and ``pd`` are inactive, and the line starts one period later
   * - ``pd``
     - digital in
     - power-down, active high, with the same synchronizer as ``rst_n``
   * - ``trigger``
     - digital in
     - stop writing and read the window out; two-flip-flop synchronizer, so it must be high across at
       least one rising edge; ignored before ``ready`` and during readout
   * - ``ready``
     - digital out
     - line running and window writable, 60 periods after the line starts (62 after release) and 16
       periods after each readout
   * - ``valid``
     - digital out
     - high in the third amplify period of each cell; the SAR samples on its falling edge, and the
       output holds for at least 3 ns after it (the select falls 3.5 to 3.9 ns later)
   * - ``cell[4:0]``
     - digital out
     - index of the cell being read; changes on the falling edge of ``clk_ref`` in the middle of each
       reset period, and is 0 from the moment ``pd`` or ``rst_n`` asserts, with the clock stopped too

Timing
------

A trigger sampled high by the synchronizer at reference edge E stops the launcher at E+2, so the
pulse launched at E+2 is the window. E+3 is the stop edge: the detector is held and cell 1's reset
period runs until E+4. Each cell then has one reset period and three amplify periods, so the select
of cell k is on from shortly after E+4k to shortly after E+4k+3, ``valid`` is high from E+4k+2 and
falls at E+4k+3, 96 ns after the select period began, and cell 32 is read about 4.09 us after it
sampled. The select and reset drivers take their timing from ``amp_reset`` through ramps starved by
the line's held control voltages, so every select and reset edge comes 3 to 8 ns after its reference
edge at every corner while ``valid`` does not move.
Inside each reset period the drivers first short the outputs, tie the read bus to ``vcm`` and
equalise the amplifier's first stage, then connect the empty dummy cell. Selects turn on at least 1 ns
after the reset turns off and off at least 1 ns before the next reset. Between readouts the amplifier
stays in reset, so nothing at the array switches while the last cells sample.

Overrange
---------

With the input plates tied to ``vcm`` while a cell holds, its bottom plate sits at 2 vcm minus the
input. An input above 1.2 V single-ended, far outside full scale, takes that plate below ground, where
the bottom-plate switch's junction clamps it and the sample is lost.

Power-down
----------

In power-down every switch between two pins is off, so ``inp``, ``inn`` and ``vcm`` may stay driven
anywhere in the input range. The amplifier holds its inputs, the read bus, at ``vcm``, so it wakes
with its input pair biased whatever the supply ramp left. The outputs float on their loads. A SAR that holds its DAC plates at
opposite levels while Skavo is powered down sees about 1.4 uA between ``outp`` and ``outn`` at ff_hot
(0.5 V apart), so it should release or short its plates in power-down.
