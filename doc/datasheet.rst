katsar datasheet
================

katsar is a 10-bit, 100 kS/s differential SAR ADC on IHP SG13G2 sg13_lv devices. It runs from 1.08 to
1.32 V over 0 to 70 °C with a 1.0 V reference, a 0.5 V input common mode, a 100 kHz sample clock and a
1.6 MHz conversion clock. Full scale is ±1.0 V differential and one LSB is 1.95 mV. The comparator offset
is cancelled at wake-up by a 4-bit coarse and a 4-bit fine trim array.

The comparator with its trim array is drawn as the core (see Comparator core below). Its own figures come
from the extracted layout, through signoff/comparator.toml. The converter figures come from the
schematic, in which the comparator carries the wire loads of its extraction as lumped capacitors
(spice/comparator_wire_loads.inc). Each figure names the run that made it, and
``signoff sim signoff/katsar.toml BENCH --corner CORNER`` repeats a run.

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

The core is drawn in Magic by layout/comparator.tcl from the kit's device generators, 66.9 × 119.7 µm
(7896 µm²). The input pair is a common centroid of four 1.5 µm fingers a side, ABBA over two rows with
dummies at the row ends. Every coarse trim device is split into two parallel halves, one on each side of
the centre line, and the fine units of each binary group are spread the same way. Each balance copy sits
at the mirror place of the device it balances, and every trim drain node and its balance node are
padded to equal wiring within 0.15 fF, because 1 fF of difference moves the trip point by about 3.5 mV.

.. list-table::
   :header-rows: 1

   * - Figure (signoff/comparator.toml, extracted, run on commit 829d24a in CI)
     - Limit
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - Decision time, 1 mV at 0 V common mode (comp)
     - ≤ 20 ns
     - 11.80 ns
     - 19.89 ns
     - 8.58 ns
   * - DRC errors, LVS
     - 0, match
     - 0 errors, 121 devices and 27 ports match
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
signoff/katsar.toml on commit 05b1bf0 (schematic, with the comparator's wire loads lumped from its
extraction).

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
     - 2 LSB
   * - Residual offset after calibration (cal)
     - ±1.5 mV
     - −0.53 mV
     - −0.38 mV
     - −0.78 mV
   * - Offset before trim, no mismatch (cal)
     - printed
     - −0.25 mV
     - −0.25 mV
     - −0.25 mV
   * - Clocks from reset to cal_done (cal)
     - 256
     - 71
     - 71
     - 71
   * - Trimmed offset change to 250 mV common mode (offset)
     - ±1 mV
     - +0.03 mV
     - +0.03 mV
     - +0.03 mV
   * - Trimmed offset change to vcm (offset)
     - ±2 mV
     - +0.03 mV
     - +0.03 mV
     - +0.03 mV
   * - Trim range, positive and negative (trim)
     - ≥ 40 mV
     - 52.40, 52.37 mV
     - 42.75, 42.78 mV
     - 61.88, 61.85 mV
   * - Largest coarse step, largest fine step (trim)
     - f ≤ 1.0 mV
     - 7.06, 0.91 mV
     - 5.75, 0.84 mV
     - 8.63, 0.96 mV
   * - Fine overlap of adjacent coarse codes (trim)
     - ≥ 1 fine step
     - 1.60 steps
     - 1.17 steps
     - 1.09 steps
   * - Decision time, 1 mV at 0 V common mode (comp)
     - ≤ 20 ns
     - 13.28 ns
     - 21.38 ns (missed)
     - 10.93 ns
   * - Decision time, 1 mV at vcm (comp)
     - ≤ 150 ns
     - 13.16 ns
     - 24.03 ns
     - 9.53 ns
   * - Comparator energy a decision (comp)
     - about 300 fJ
     - 815 fJ
     - 578 fJ
     - 1266 fJ
   * - Analog power at 100 kS/s (power)
     - ≤ 2 µW
     - 2.21 µW (missed)
     - −
     - −
   * - Top-plate parasitic plus dummy (dac)
     - 1 ± 0.1 unit
     - 1.81 (missed)
     - 1.67 (missed)
     - 1.98 (missed)
   * - Slowest DAC bit settling to 0.1 LSB (dac)
     - ≤ 300 ns
     - 100.6 ns
     - 145.4 ns
     - 71.6 ns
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

Three rows are missed with the drawn core's wire loads, and ``signoff/pending`` gives their reasons.
The decision time at ss_1v08_0c is 21.38 ns on the schematic, where lumping each net's wiring to
ground overstates the load: the extracted core decides in 19.89 ns there. The comparator energy has
grown with the wiring of the tail, the reset line and the trim drain nodes, which takes the analog
power to 2.21 µW. The input wiring of the drawn core, about 38 fF on each top plate, leaves the
parasitic near two units, so full scale shrinks by about 0.8 LSB and codes 8 and 254 read one or two
codes low.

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
     - −6.25 to +0.75 mV
   * - Residual offset after calibration (cal)
     - ±1.5 mV
     - −0.68 to +0.88 mV
   * - Clocks from reset to cal_done (cal)
     - 256
     - 22 to 71
   * - Offset before trim at 0 V (offset)
     - printed
     - −7.38 to +3.13 mV
   * - Trimmed offset change to 250 mV (offset)
     - ±1 mV
     - −1.22 to +1.66 mV in 6 samples (missed); samples 6 and 7 stop in ngspice
   * - Trimmed offset change to vcm (offset)
     - ±2 mV
     - −1.47 to +1.47 mV in 6 samples; samples 6 and 7 stop in ngspice

The offset bench shows why the trimmed offset moves with common mode: the raw offset itself changes by
−2.1 to +3.1 mV from 0 V to 500 mV (sample 4, raw −7.4 mV, changes by +2.6 mV to 250 mV), and the trim
shrinks toward vcm. The design notes give both causes.

Bench run times
---------------

CPU time of one run at tt on one core, measured with ``/usr/bin/time`` around ``signoff sim`` while at
most one other simulation shared the machine, against the budgets of the design review (D5). The
converter benches were timed with the earlier wire estimates of the comparator, before its drawn wire
loads were lumped in; the comp, trim, dac, bootstrap and gate times are from runs with the drawn loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - CPU at tt
   * - comp
     - 1 min
     - 11 s
   * - trim
     - 4 min
     - 3.7 min
   * - offset
     - 3 min
     - 5.2 min
   * - cal
     - 15 min
     - 20.3 min
   * - dc
     - 10 min
     - 19.7 min
   * - power
     - 10 min
     - 14.9 min
   * - dac
     - (block bench)
     - 3.3 min
   * - bootstrap
     - (block bench)
     - 18 s
   * - gate
     - (block bench)
     - 60 s
   * - logic
     - (Icarus)
     - 10 s

The whole sign-off of signoff/katsar.toml took 43 minutes of wall time on 8 cores in CI. With the
comparator's extraction in place of its schematic, each converter run took about twice the CPU time
(offset bench at tt 712 s against 313 s), which is why the converter benches simulate the schematic
with lumped wire loads for now.

Plots
-----

.. image:: trim_table.png

Trim levels at the three corners: trip point against the coarse code with the fine code at −7 and +7,
at 0 V common mode (trim bench, schematic with the drawn core's wire loads, sign-off run of 05b1bf0).
The plot is generated by tools/plots.py from the bench logs.

.. image:: dc_codes.png

Code error of the eight DC inputs after calibration at tt (dc bench, schematic with the drawn core's
wire loads, sign-off run of 05b1bf0), generated by tools/plots.py from the bench log.
