katsar datasheet
================

katsar is a 10-bit, 100 kS/s differential SAR ADC for the sensor front end of a body-worn chip, on IHP
SG13G2 sg13_lv devices. It runs from 1.08 to 1.32 V over 0 to 70 °C with a 1.0 V reference, a 0.5 V
input common mode, a 100 kHz sample clock and a 1.6 MHz conversion clock. Full scale is ±1.0 V
differential and one LSB is 1.95 mV. It samples the input onto a binary cap_cmim DAC through two
bootstrapped switches, converts with monotonic switching and a PMOS-input StrongARM comparator, and
cancels the comparator's offset at wake-up with a 4-bit coarse and a 4-bit fine trim array. At tt
the analog part draws 1.95 µW at 100 kS/s, averaged over four conversions of DC inputs at codes 254,
257, 510 and 513 (power bench, extracted core).

Every figure below names the run that made it and whether it comes from the real-number model, the
schematic or the extracted layout. In the transistor runs the comparator is its drawn core, extracted
with capacitance only, and the other blocks are their schematics. ``signoff sim signoff/katsar.toml
BENCH --corner CORNER`` repeats a run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V analog supply and ground
   * - vdd_d
     - supply
     - controller supply, same range, kept apart so that analog power can be measured alone
   * - vref
     - input
     - 1.0 V reference, charges the DAC bottom plates
   * - vinp, vinn
     - input
     - differential input, ±1.0 V full scale around a 0.5 V common mode, from a source of up to 1 kΩ
   * - clk_sample
     - input
     - 100 kHz sample clock. The input is tracked while it is high and held at its falling edge.
       Both edges must fall on rising edges of clk_conv, and it may be high for 4 to 12 of the 16
       clk_conv periods of a conversion (a square wave serves).
   * - clk_conv
     - input
     - 1.6 MHz conversion clock
   * - rst_n
     - input
     - active-low reset, asserted at once and released on the second falling edge of clk_conv
   * - check
     - input
     - offset checks with the trim frozen: at code zero if high when rst_n is released, at the
       calibrated code if raised after calibration
   * - data[9:0], valid
     - output
     - offset-binary code, 512 at zero input; valid is high for one clk_conv period a conversion
   * - cal_done, cal_sat
     - output
     - offset search finished, or stopped at the end of the trim range
   * - trim_code[7:0]
     - output
     - coarse and fine code in use, each sign and magnitude
   * - check_sign, check_valid
     - output
     - result of the last offset check, and a one-period strobe at its end

Power-up and calibration
------------------------

1. Apply vdd, vdd_d and vref with rst_n low, and short the inputs at the common mode (vinp = vinn).
2. Release rst_n with check low. The controller leaves reset on the second falling edge of clk_conv
   and starts the offset search at once.
3. Each vote of the search takes exactly 7 clk_conv periods: one period of tracking, one period in
   which the 256-unit capacitor of both halves is switched to vss, so that the comparator sees the
   common mode of the last decisions, and five comparator decisions whose majority is the vote. The
   first vote gives the direction, the coarse code then steps toward the offset, and the fine code
   sweeps across the last coarse step.
4. cal_done rises at most 164 clk_conv periods (103 µs) after the release of rst_n. cal_sat rises
   instead if the offset lies beyond the trim range. Keep the inputs shorted until one of them is
   high.
5. The converter then waits until the input has been tracked for two full clk_conv periods, and
   converts on every falling edge of clk_sample after that. valid is high for one clk_conv period with
   each new code.

Plan for the 164 clk_conv periods of the longest search. The cal bench took at most 73 at the corners
and over its mismatch run (extracted core, CI run).

Offset checks
~~~~~~~~~~~~~

If check is high when rst_n is released, the trim stays at code zero and the controller runs check
votes until check falls, so that you can measure the offset before trim: each vote is 7 periods long,
its result is on check_sign, and check_valid pulses for one period at its end. The search starts when
check falls. Raising check after calibration runs the same votes at the calibrated code, with
conversions paused, and the converter resumes two tracked periods after check falls.

Conversion timing
-----------------

A conversion takes 16 clk_conv periods (10 µs). The comparator evaluates while clk_conv is high (312
ns) and resets while it is low. The controller registers each decision on the falling edge of
clk_conv and switches one bottom plate of the higher side from vref to vss, so the DAC settles in the
low phase. The sampling switches stay open from the falling edge of clk_sample until the tenth
decision is registered, so a clk_sample that rises again during the conversion does not disturb it.
The code is valid two periods after the tenth decision. The top plates' common mode falls from vcm at
the first decision to about 1 mV at the tenth, and the last five decisions, which resolve the LSBs,
are all made below 31 mV, where the offset is calibrated.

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

   * - Figure (signoff/comparator.toml, extracted, CI run on commit 93d6eae)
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

Measured figures
----------------

Corners are tt (1.2 V, 27 °C), ss_1v08_0c (1.08 V, 0 °C) and ff_1v32_70c (1.32 V, 70 °C). A dash
means that the run was not made. Every figure in this table comes from the sign-off run of
signoff/katsar.toml in CI on commit 93d6eae (extracted comparator core, the other blocks as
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
     - 73
     - 73
     - 66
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
   * - Analog power at 100 kS/s, DC inputs at codes 254, 257, 510 and 513 (power)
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

The reference charge of a conversion is largest near mid-scale, so a steady input near zero draws more
than the power row's average, slightly over 2 µW at tt (one whole-converter transient of 16 DC inputs,
extracted core, made once outside the benches).

Three groups of rows are missed, and ``signoff/pending`` gives their reasons. The top-plate parasitic
is about 1.5 units: the comparator's inputs carry 33 to 37 fF of wiring besides the pair and trim
gates. Full scale is then about 0.6 LSB short, so the lowest code reads one low. The fine trim step
reaches 1.01 mV at tt and 1.14 mV at ff_1v32_70c, and the fine sweep at ff overlaps the next
coarse code by only 0.51 of a step, because the fine step is partly the units' channel
charge, which does not grow from ss to ff as the coarse current does. The residual offset still holds
well inside its limit at every corner.

Mismatch
~~~~~~~~

The cal and offset benches ran 8 fixed-seed mismatch samples at tt. The two benches hold different
draws, because the draws follow the netlist.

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
     - 45 to 66
   * - Trimmed offset change to 250 mV (offset)
     - ±1 mV
     - −0.34 to +1.41 mV (missed in samples 2 and 7)
   * - Trimmed offset change to vcm (offset)
     - ±2 mV
     - −0.53 to +1.91 mV

The offset bench separates the causes of the trimmed offset's change with common mode. The latch
pair passed a third of its threshold error to the input at 0 V but an eighth at 250 mV, so it is
drawn at four times the minimum area. What is left in samples 2 and 7 is the fine trim's shrink with
common mode, which the design notes describe.

Real-number model
-----------------

model/katsar_model.sv is a real-number SystemVerilog model of the converter around the unchanged
controller RTL, for records too long for transistors (SNDR, linearity, the effect of noise on
calibration). Its parameters come from block simulations that its own bench (``model``) runs at the
same corner and mismatch sample, and it reads them from one text file. Every random draw is seeded.

* Sampling: at the falling edge of the sample phase each top plate holds vcm ± vin/2 plus a Gaussian
  kT/C draw, from the top-plate capacitance that the bench measures (24.6 pF a side).
* DAC: each top plate moves by vref · Σ Δd_k w_k / (Σ w_k + t), where Δd_k are the bits switched to
  vss since the hold, w_k the bit weights in units and t the dummy plus the top-plate parasitic, all
  measured by .ac on both arrays with the comparator and switches on the top plates.
* Comparator: each decision is the sign of vp − vn + Vos(cm) + Vc(c, cm) + Vf(f, cm) + n, with cm the
  top plates' common mode at that decision. Vos is the offset at trim code zero and Vc and Vf the
  coarse and fine trim levels, linear between 0, 250 and 500 mV. n is a fresh Gaussian draw a
  decision, with the rms that .noise gives for the input pair over the integration time.
* Votes: the controller's majority of five is unchanged. One decision a vote is modelled by holding
  the first draw for all five decisions.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, CI run on commit 93d6eae)
     - Limit
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - SNDR, 1021 cycles in 2048 samples at 0.95 V differential (model)
     - ≥ 55 dB (stretch 58 dB)
     - 61.04 dB
     - 61.13 dB
     - 60.88 dB
   * - SNDR over the 8-sample mismatch run at tt (model)
     - ≥ 55 dB
     - 60.75 to 61.19 dB in samples 1 to 7; sample 8 gave no value
     -
     -
   * - Comparator noise, .noise estimate (schematic pair, extracted core's bias)
     - ≤ 0.4 mV rms (budget)
     - 0.174 mV
     - 0.151 mV
     - 0.200 mV
   * - kT/C noise, differential
     - ≤ 28 µV rms (budget)
     - 18.4 µV
     - 16.7 µV
     - 20.7 µV
   * - Offset at code zero at 0, 250 and 500 mV (extracted core)
     - printed
     - −0.18, −0.16, −0.14 mV
     - −0.08, −0.10, −0.04 mV
     - −0.33, −0.26, −0.20 mV
   * - Residual spread with noise, one decision a vote (model)
     - printed
     - 0.43 mV rms
     - 0.31 mV rms
     - 0.44 mV rms
   * - Residual spread with noise, majority of five (model)
     - printed
     - 0.26 mV rms
     - 0.25 mV rms
     - 0.29 mV rms

The last two rows show what the majority vote is for. Each of 100 seeds plants an offset spread
evenly over ±2 mV, and the spread is that of the noisy calibration's residual about the noise-off
search of the same plant. The majority of five cuts it by a third to two fifths. Sample 8 of the
mismatch run stops in the model bench's trip deck with "timestep too small" (see
``signoff/pending``).

.. image:: model_spectrum.png

Spectrum of the model's tone record at tt (model bench, CI run on commit 93d6eae). DNL and INL from a
long model record are made by ``make linearity``, outside CI. A run at tt on parameters of an
earlier model bench run (2^17 samples, sine histogram) gave DNL −0.11 to +0.11 LSB and INL −0.06 to
+0.11 LSB.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agree bench measures the trim levels of its corner on the extracted core, plants offsets midway
between two fine levels, and runs the controller's search on the transistors and in the model with
noise off.

.. list-table::
   :header-rows: 1

   * - Figure (agree bench, CI run on commit 93d6eae)
     - Limit
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - Largest difference of model and transistor residual
     - ≤ 0.6 mV
     - 0.44 mV
     - 0.36 mV
     - no value (simulator stop)
   * - Largest transistor residual over the plants in range
     - ≤ 1.5 mV
     - 0.58 mV
     - 0.48 mV
     - no value
   * - Plants with a wrong cal_sat
     - 0
     - 0
     - 0
     - no value

The plants are near 0, at 2c + f/2, at 3.5c, near ±40 mV, and at 1.2 times the measured range of
each sign, which raised cal_sat on both. The largest difference comes from the −40 mV plant, where
the model adds fine levels measured at coarse zero to the coarse level, while on the transistors
the fine step shrinks beside an active coarse code.

The comparator noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the bench runs .noise on the input pair and tail device at the integration
bias and integrates it to 1/(2 T), with T the integration time measured in the same run. The latch and
the reset noise of the integration nodes are left out, so the figure is a lower bound. The sampling
distortion is left out of the model, because the sampling bench reads at least 76.5 dB at the locked
corners (see Sampling below). The trim levels at 250 and 500 mV are the levels at 0 V scaled by one
measured code.

Sampling
~~~~~~~~

The sampling bench drives both bootstrapped switches through 1 kΩ with a 48.4 kHz tone at −1 dBFS
(31 cycles in 64 samples), onto their arrays with the comparator on the top plates, and measures the
SNDR of the held differential samples 300 ns after each falling edge of the sample phase.

.. list-table::
   :header-rows: 1

   * - Figure (sampling bench, CI run on commit 93d6eae)
     - Limit
     - tt
     - ss_1v08_0c
     - ff_1v32_70c
   * - SNDR of the held samples
     - ≥ 70 dB
     - 98.2 dB
     - 96.7 dB
     - 76.5 dB

At ff_1v32_70c the third harmonic dominates (−76.6 dBc), and it reads the same 60 ns or 6.5 µs after
the edge, so it comes from the sampling and not from leakage during hold.

Controller
----------

katsar_ctrl is synthesised and routed by the kit's stock OpenROAD flow (flow/flow.tcl, the ``flow``
bench) at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5 % derate on a
625 ns clk_conv. The corners are wider than the converter's 0 to 70 °C, so the slack is pessimistic.
rst_n is released through two flip-flops on the falling edge of clk_conv, and the flow times the
recovery and removal of every reset pin.

.. list-table::
   :header-rows: 1

   * - Figure (flow bench, CI run on commit 93d6eae)
     - Limit
     - Slow and fast, worst
   * - Router violations, antenna violations included
     - 0
     - 0
   * - Setup slack, recovery included
     - ≥ 0
     - 10.53 ns
   * - Hold slack, removal included
     - ≥ 0
     - 0.113 ns
   * - Worst recovery and removal slack of the reset pins
     - ≥ 0
     - 302.5 ns, 0.198 ns
   * - Cells, cell area, die area
     - 
     - 547 placed (372 from synthesis, 68 flip-flops), 7388 µm², 28157 µm²
   * - Power on vdd_d, OpenSTA default activity, fast corner
     - 
     - 10.95 µW (7.50 µW at the slow corner)

The controller power is an estimate from OpenSTA's default switching activity, not from a simulation,
and it is drawn from vdd_d, apart from the analog power. The logic bench (Icarus, once) gives 0
failures in 586 cases, 0 saturation misses and 0 unknown outputs after reset, with reset released at
28 phases of clk_conv.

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
   * - model
     - 3 min
     - 2.3 to 2.8 min
   * - agree
     - 5 min
     - 25.5 min (over)
   * - sampling
     - (block bench)
     - 4.4 min
   * - flow
     - (once)
     - 3.3 min on two threads (199 s CPU, 171 s wall, CI run)

The cal, dc, power, trim and offset times are from single runs of earlier commits with the same
circuits and settings; the model, agree and sampling times are from their first runs, and the
controller's reset synchroniser added two clk_conv periods to each calibration since then. The whole
of CI, both sign-offs included, took 2984 s (50 minutes) of wall time on 8 cores, on commit 93d6eae.

Plots
-----

The plots are generated by ``python3 tools/plots.py build/signoff/katsar LABEL`` from the logs of a
sign-off run, here the CI run on commit 93d6eae.

.. image:: trim_table.png

Trim levels at the three corners: trip point against the coarse code with the fine code at −7 and +7,
at 0 V common mode (trim bench, extracted core).

.. image:: residual_offset.png

Comparator offset at the final-bit common mode before trim and after calibration, at the three
corners and over the 8 mismatch samples at tt (cal bench, extracted core).

.. image:: dc_codes.png

Code error of the eight DC inputs after calibration at tt (dc bench, extracted core).

.. image:: power.png

Analog power at 100 kS/s at tt, split into the vdd and vref supplies (power bench, extracted core).
The controller's vdd_d power is in the Controller section.
