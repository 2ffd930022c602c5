katsar datasheet
================

katsar is a 10-bit, 100 kS/s differential SAR ADC on IHP SG13G2 sg13_lv devices. It runs from 1.08 to
1.32 V over 0 to 70 °C with a 1.0 V reference, a 0.5 V input common mode, a 100 kHz sample clock and a
1.6 MHz conversion clock. Full scale is ±1.0 V differential and one LSB is 1.95 mV. The comparator offset
is cancelled at wake-up by a 4-bit coarse and a 4-bit fine trim array.

Every figure below comes from the schematic (no layout is drawn yet) and names the run that made it.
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
means that the run was not made; "no value" means that the run stopped before it printed the figure.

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
     - +0.98 mV
     - +0.61 mV
     - −1.67 mV (missed)
   * - Offset before trim, no mismatch (cal)
     - printed
     - −0.02 mV
     - −0.02 mV
     - +0.02 mV
   * - Clocks from reset to cal_done (cal)
     - 256
     - 71
     - 71
     - 71
   * - Trimmed offset change to 250 mV common mode (cal)
     - ±1 mV
     - −0.03 mV
     - −0.16 mV
     - 0.00 mV
   * - Trimmed offset change to vcm (cal)
     - ±2 mV
     - −0.16 mV
     - −0.28 mV
     - +0.06 mV
   * - Trim range, positive and negative (trim)
     - ≥ 40 mV
     - 55.28, 55.27 mV
     - 42.27, 42.25 mV
     - 65.32, 65.29 mV
   * - Largest coarse step, largest fine step (trim)
     - f ≤ 0.8 mV
     - 7.98, 1.07 mV
     - 5.92, 0.65 mV
     - 9.56, 1.68 mV
   * - Fine overlap of adjacent coarse codes (trim)
     - ≥ 1 fine step
     - 2.81 steps
     - 0.68 steps
     - 4.70 steps
   * - Decision time, 1 mV at 0 V common mode (comp)
     - ≤ 20 ns
     - 6.16 ns
     - 9.52 ns
     - 4.33 ns
   * - Decision time, 1 mV at vcm (comp)
     - ≤ 150 ns
     - 5.10 ns
     - 8.90 ns
     - 3.83 ns
   * - Comparator energy a decision (comp)
     - about 250 fJ
     - 253 fJ
     - 178 fJ
     - 384 fJ
   * - Analog power at 100 kS/s (power)
     - ≤ 2 µW
     - 0.88 µW
     - −
     - −
   * - Top-plate parasitic plus dummy (dac)
     - 1 ± 0.1 unit
     - 1.63
     - 1.49
     - 1.82
   * - Slowest DAC bit settling to 0.1 LSB (dac)
     - ≤ 300 ns
     - 101 ns
     - 143 ns
     - 72 ns
   * - Sampling time constant, 10 pF from 1 kohm (bootstrap)
     - ≤ 100 ns
     - 38.2 ns
     - 69.3 ns
     - 29.6 ns
   * - Droop of a held top plate over 7 µs (bootstrap)
     - ≤ 0.5 mV
     - 0.005 mV
     - 0.00003 mV
     - 0.28 mV
   * - Margin below vdd + 10 % on any switch device (bootstrap)
     - ≥ 0 V
     - 0.048 V
     - 0.020 V
     - 0.059 V
   * - Clock gate wrong levels (gate)
     - 0
     - 0
     - 0
     - 0

The residual offset at ff_1v32_70c misses its limit because the fine step there reaches 1.68 mV, over
the 0.8 mV budget, so the search can end up to a whole step from zero; the fine step is over budget at
tt as well. The logic bench (Icarus, once) gives 0 failures, 0 saturation misses and 0 unknown outputs
after reset.

With mismatch (cal bench at tt, 8 fixed-seed samples, ``--samples 8``) the offset before trim ranges
from −8.14 to +8.48 mV, calibration takes 29 to 78 clocks, and the residual offset lies between −0.45
and +1.27 mV. Sample 3 printed −0.36 mV and 78 clocks, but ngspice then stopped its transient at
250.9 µs with every node NaN, so signoff counts it as giving no value. The change of the trimmed
offset with common mode reaches −4.5 mV in sample 4 (R4), where the corners without mismatch stay
within 0.3 mV.
The offset before trim at the corners is the systematic part only, because no mismatch is drawn there.

The top-plate parasitic is counted from a floor plan sketch (doc/parasitic_estimate.rst). It is over one
unit, so no dummy capacitor is placed and the plate carries 512.6 units instead of 512 at tt. The
cause of the 1 LSB errors of codes 254, 510, 766 and 1015 at tt has not been separated yet between
this gain error, the residual offset and the change of offset with common mode.

Bench run times
---------------

CPU time of one run at tt on one core, measured with ``/usr/bin/time`` around ``signoff sim``, against the
budgets of the design review (R7). Runs that shared the machine with other simulations took longer in
wall time, and the CPU times below are those of single runs. They were measured before the cal, dc,
power and trim benches set convstep, convabsstep and cshunt (see the design notes); the runs made since
shared the machine and were not timed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (R7)
     - CPU at tt
   * - comp
     - 1 min
     - 7 s
   * - trim
     - 3 min
     - 9.0 min (wall time, run beside others)
   * - cal
     - 6 min
     - 25.4 min
   * - dc
     - 10 min
     - 12.2 min
   * - power
     - 8 min
     - 9.2 min
   * - dac
     - (block bench)
     - 32 s
   * - bootstrap
     - (block bench)
     - 5 s
   * - gate
     - (block bench)
     - 22 s
   * - logic
     - (Icarus)
     - 10 s

trim, cal, dc and power run over their budgets. Each time step costs about 2 ms of device evaluation for some
350 transistors, and ngspice keeps trtol at 1 once XSPICE devices are present; a run with trtol 7 was
faster but stopped with "timestep too small" more often.

Plots
-----

.. image:: trim_table.png

Trim levels at tt: trip point shift against the coarse code with the fine code at −7, 0 and +7, at
0, 250 and 500 mV comparator common mode (trim bench, schematic). The plot is generated by
tools/plots.py from the bench log.

.. image:: dc_codes.png

Code error of the eight DC inputs after calibration at tt (dc bench, schematic), generated by
tools/plots.py from the bench log.
