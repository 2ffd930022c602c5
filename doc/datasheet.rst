katsar datasheet
================

katsar is a 10-bit, 100 kS/s differential SAR ADC on IHP SG13G2 sg13_lv devices. It runs from 1.08 to
1.32 V over 0 to 70 °C with a 1.0 V reference, a 0.5 V input common mode, a 100 kHz sample clock and a
1.6 MHz conversion clock. Full scale is ±1.0 V differential and one LSB is 1.95 mV. The comparator offset
is cancelled at wake-up by a 4-bit coarse and a 4-bit fine trim array.

The comparator with its trim array is drawn as the core (see Comparator core below). Every figure
comes from transistor-level runs in which the comparator is its drawn core, extracted with
capacitance only, and the other blocks are their schematics. Each figure names the run that made it,
and ``signoff sim signoff/katsar.toml BENCH --corner CORNER`` repeats a run.

Power-up and calibration
------------------------

1. Apply vdd, vdd_d and vref with rst_n low and the inputs shorted at the common mode.
2. Release rst_n with check low. The offset search starts at once. Each vote takes exactly 7 clk_conv
   periods: one period of tracking, one period in which the 256-unit capacitor of both halves is
   switched to vss, and five comparator decisions whose majority is the vote.
3. cal_done rises after at most 23 votes (161 clk_conv periods, 101 µs at 1.6 MHz). cal_sat rises instead
   if the offset lies beyond the trim range. Keep the inputs shorted until one of them is high.
4. The converter waits until the input has been tracked for two full clk_conv periods, then converts on
   every falling edge of clk_sample. valid is high for one clk_conv period with each new code.

If check is high when rst_n is released, the trim stays at code zero and the controller runs check votes
(check_sign, check_valid) until check falls, so that the offset before trim can be measured. Raising
check after calibration runs check votes at the calibrated code, with conversions paused.

Comparator core
---------------

.. image:: comparator_layout.png

The core is drawn in Magic by layout/comparator.tcl from the kit's device generators, 27.3 × 94.0 µm
(2567 µm²). Its rows are mirrored about the centre line. The input pair is a common centroid, ABBA
over two rows with dummies at the row ends. Every trim step has a part on each side of the centre
line, the enable switches form a spine down the middle of each trim row, and each balance copy sits
at the mirror place of the device it balances. Every trim drain node and its balance node are padded
to equal wiring within 0.06 fF, because 1 fF of difference moves the trip point by about 3.5 mV. The
inputs run on metal5 over the trim gates and carry 33 to 37 fF of wiring each.

.. list-table::
   :header-rows: 1

   * - Figure (signoff/comparator.toml, extracted, CI run on commit 28ee2f2)
     - Limit
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - Decision time, 1 mV at 0 V common mode (comp)
     - ≤ 20 ns
     - 10.53 ns
     - 14.23 ns
     - 8.43 ns
   * - DRC errors, LVS
     - 0, match
     - 0 errors, LVS match
     - 
     - 

Conversion timing
-----------------

A conversion takes 16 clk_conv periods. The comparator evaluates while clk_conv is high (312 ns) and resets
while it is low. The controller registers each decision on the falling edge of clk_conv and switches one
bottom plate of the higher side from vref to vss, so the DAC settles in the low phase. The sample phase is
clk_sample high while the controller allows it: sample_en stays low from the falling edge of clk_sample
until the tenth decision is registered, so a clk_sample that rises again during the conversion (a square
wave is low for only 8 periods) does not close the sampling switches before the last decision. Both edges
of clk_sample belong on rising edges of clk_conv, and its high time may be 4 to 12 of the 16 periods; the
logic bench runs 4, 8 and 12. The code is valid two periods after the tenth decision.

Measured figures
----------------

Corners are tt (1.2 V, 27 °C), ss_1v08_0c (1.08 V, 0 °C) and ff_1v32_70c (1.32 V, 70 °C). A dash
means that the run was not made. Every figure in this table comes from the sign-off run of
signoff/katsar.toml in CI on commit 28ee2f2 (extracted comparator core, the other blocks as
schematics).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit or budget
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - DC error of 8 inputs after calibration (dc)
     - ±1 LSB at tt, ±2 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
   * - Residual offset after calibration (cal)
     - ±1.5 mV
     - −0.93 mV
     - −0.63 mV
     - −0.33 mV
   * - Offset before trim, no mismatch (cal)
     - printed
     - −0.25 mV
     - −0.25 mV
     - −0.25 mV
   * - Clocks from reset to cal_done (cal)
     - 256
     - 71
     - 71
     - 64
   * - Trimmed offset change to 250 mV common mode (offset)
     - ±1 mV
     - +0.03 mV
     - +0.03 mV
     - +0.03 mV
   * - Trimmed offset change to vcm (offset)
     - ±2 mV
     - +0.09 mV
     - +0.09 mV
     - +0.09 mV
   * - Trim range, positive and negative (trim)
     - ≥ 40 mV
     - 52.30, 52.18 mV
     - 41.35, 41.32 mV
     - 63.64, 63.62 mV
   * - Largest coarse step, largest fine step (trim)
     - f ≤ 1.0 mV
     - 7.03, 1.01 mV (missed)
     - 5.83, 0.89 mV
     - 9.36, 1.14 mV (missed)
   * - Fine overlap of adjacent coarse codes (trim)
     - ≥ 1 fine step
     - 1.32 steps
     - 1.59 steps
     - 0.51 steps (missed)
   * - Decision time, 1 mV at 0 V common mode (comp)
     - ≤ 20 ns
     - 10.53 ns
     - 13.87 ns
     - 8.38 ns
   * - Decision time, 1 mV at vcm (comp)
     - ≤ 150 ns
     - 10.81 ns
     - 19.94 ns
     - 7.81 ns
   * - Comparator energy a decision (comp)
     - about 300 fJ
     - 523 fJ
     - 370 fJ
     - 776 fJ
   * - Analog power at 100 kS/s (power)
     - ≤ 2 µW
     - 1.95 µW (vdd 0.60, vref 1.35)
     - −
     - −
   * - Top-plate parasitic plus dummy (dac)
     - 1 ± 0.1 unit
     - 1.63 (missed)
     - 1.51 (missed)
     - 1.79 (missed)
   * - Slowest DAC bit settling to 0.1 LSB (dac)
     - ≤ 300 ns
     - 101.0 ns
     - 145.6 ns
     - 72.5 ns
   * - Sampling time constant into the array from 1 kohm (bootstrap)
     - ≤ 100 ns
     - 58.0 ns
     - 80.7 ns
     - 48.1 ns
   * - Droop of a held top plate over 7 µs (bootstrap)
     - ≤ 0.5 mV
     - 0.008 mV
     - 0.00004 mV
     - 0.355 mV
   * - Margin below vdd + 10 % on any switch device (bootstrap)
     - ≥ 0 V
     - 0.032 V
     - 0.020 V
     - 0.055 V
   * - Clock gate wrong levels (gate)
     - 0
     - 0
     - 0
     - 0

The logic bench (Icarus, once) gives 0 failures, 0 saturation misses and 0 unknown outputs after
reset.

Three groups of rows are missed, and ``signoff/pending`` gives their reasons. The top-plate parasitic
is about 1.5 units: the comparator's inputs carry 33 to 37 fF of wiring besides the pair and trim
gates. Full scale is then about 0.6 LSB short, so the lowest code reads one low. The fine trim step
reaches 1.01 mV at tt and 1.14 mV at ff_1v32_70c, and the fine sweep at ff overlaps the next
coarse code by only 0.51 of a step, because the fine step is partly the units' channel
charge, which does not grow from ss to ff as the coarse current does. The residual offset still holds
well inside its limit at every corner.

Mismatch
~~~~~~~~

Both benches ran 8 fixed-seed mismatch samples at tt (``--samples 8``). The two benches hold
different draws, because the draws follow the netlist.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - Over the 8 samples
   * - Offset before trim (cal)
     - printed
     - −2.75 to +0.75 mV
   * - Residual offset after calibration (cal)
     - ±1.5 mV
     - −0.93 to +0.68 mV
   * - Clocks from reset to cal_done (cal)
     - 256
     - 50 to 64
   * - Trimmed offset change to 250 mV (offset)
     - ±1 mV
     - −0.34 to +1.41 mV (missed in samples 2 and 7)
   * - Trimmed offset change to vcm (offset)
     - ±2 mV
     - −0.53 to +1.91 mV

The calibration time to plan for is the worst over the corners and the mismatch run: 71 clk_conv
periods (44 µs at 1.6 MHz), against the 161 that the search can take.

The offset bench separates the causes of the trimmed offset's change with common mode. The latch
pair passed a third of its threshold error to the input at 0 V but an eighth at 250 mV, so it is
drawn at four times the minimum area. What is left in samples 2 and 7 is the fine trim's shrink with
common mode, which the design notes describe.

Bench run times
---------------

CPU time of one run at tt on one core, with the extracted core, measured with ``/usr/bin/time``
around ``signoff sim`` while other simulations shared the machine, against the budgets of the design
review (D5).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - CPU at tt
   * - comp
     - 1 min
     - 13 s
   * - trim
     - 4 min
     - 5.6 min (over)
   * - offset
     - 3 min
     - 3.8 min (over)
   * - cal
     - 15 min
     - 11.4 min
   * - dc
     - 10 min
     - 8.3 min
   * - power
     - 10 min
     - 8.8 min
   * - dac
     - (block bench)
     - 3.4 min
   * - bootstrap
     - (block bench)
     - 13 s
   * - gate
     - (block bench)
     - 77 s

The whole of CI, both sign-offs included, took 2564 s (43 minutes) of wall time on 8 cores, on commit
28ee2f2.

Plots
-----

.. image:: trim_table.png

Trim levels at the three corners: trip point against the coarse code with the fine code at −7 and +7,
at 0 V common mode (trim bench, extracted core, CI run on commit 28ee2f2). The plot is generated by
tools/plots.py from the bench logs.

.. image:: dc_codes.png

Code error of the eight DC inputs after calibration at tt (dc bench, extracted core, CI run on commit
28ee2f2), generated by tools/plots.py from the bench log.
