Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the
specification and the locked limits. The table keeps each fault that was found, its fix and the test
or run that covers it. A second reading of the plan later added the cases S1 to S3, and a review of the
first whole converter, on its netlists, a clean CI run and short device decks, added D1 to D8. "Open" marks what is
not built or not met yet; every such item also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The trim budgets could not all hold at once. With the fine code swept only from zero, a
       +0.1 mV offset at ss 0 °C ends with cal_sat, and at ff 70 °C a +17.4 mV offset ends 1.5 mV
       off. Equal binary coarse weights give a first step of 10 to 12 mV, because a width trim is
       compressive.
     - The fine code is held at its end in the search direction during the coarse search and then
       sweeps all 14 steps across the last coarse step. The coarse magnitude drives a thermometer
       of 7 devices per side, sized for equal steps.
     - Logic bench: +0.1 mV, each coarse boundary ±0.1 mV, ±40 mV and the mid-point of every pair
       of adjacent levels, on a nominal and a compressive trim table. Trim bench: the coarse step
       against the 14-step fine span, and the overlap row of S1, at every corner. Agree bench plants
       at 2c + f/2 and 3.5c (tt and ss_1v08_0c; open at ff_1v32_70c, where the bench stops).
   * - R2
     - serious
     - A unit of about 8 fF meets a top-plate parasitic of 1.5 to 3 units, which shrinks full scale
       by (p − 1)/512, so the code-8 and code-1015 inputs move 1.5 LSB.
     - Unit of about 20 fF, with a dummy of one unit less the estimated parasitic; the DAC bench
       prints the parasitic at every corner.
     - dc bench (codes 8 and 1015); project row dac_parasitic on the DAC bench. Open: the estimate
       in the parasitic note is 1.6 units, so no dummy can be placed and the row is unmet.
   * - R3
     - serious
     - A model error of 0.1 mV near a fine level ends model and transistors one code apart, 0.9 mV
       against the 0.6 mV limit; mismatch draws differ between decks.
     - The agree bench plants each offset midway between two fine levels of that corner's trim
       table; f ≤ 0.8 mV; agreement is held at the corners without mismatch.
     - Agree bench at every corner, with its plants midway between two fine levels of the
       corner's own table, measured in the bench at the converter's clock. residual_difference_mv
       is 0.442 mV at tt and 0.361 mV at ss_1v08_0c against 0.6 (extracted core, CI run). Open: at
       ff_1v32_70c the level deck stops with "timestep too small".
   * - R4
     - serious
     - A width trim scales with Id/gm, and a switch in the tail degenerates it differently at each
       common mode, so a trim set at 0 V leaves 3 to 6 mV at vcm.
     - Input pair and trim in weak inversion from 0 V to vcm; each trim enable switch on the drain
       side. Step tables at 0, 250 and 500 mV.
     - Trim bench step tables at three common modes; cal bench rows trimmed_offset_250mv and
       trimmed_offset_vcm; dc bench inputs 1.5 LSB from each major transition.
   * - R5
     - moderate
     - The offset before trim could not be measured, because the search started at reset release,
       and a plain deck cannot bisect.
     - check high at reset release holds code zero and runs check votes; every vote is 7 periods
       with a check_valid strobe; the cal bench bisects in one transient with a SystemVerilog loop
       in d_cosim.
     - cal bench at every corner and over the mismatch run; logic bench case with check held from
       reset.
   * - R6
     - moderate
     - cal_done can land at any phase of clk_sample; a conversion then starts on an input tracked
       for 300 ns and reads about 25 LSB low.
     - After calibration or a check, falling edges of clk_sample are ignored until the input has
       been tracked for two full periods, and valid stays low until then.
     - Logic bench: hand-over after cal_done and after check at all 16 phases of clk_sample; dc
       bench first conversion.
   * - R7
     - serious
     - At the plan's budgets a whole run took 265 CPU minutes, over the CI limit on 2 cores.
     - One transient for each bench's cases, and per-bench budgets: comp 1, trim 3, agree 2,
       model 2, cal 6, power 8, dc 10 minutes.
     - Timed runs of each bench at tt, kept in the datasheet. Open: trim, offset and agree run over
       their budgets (signoff/pending, bench-budgets).
   * - R8
     - moderate
     - Eight mismatch draws at σ 8 mV rarely pass 21 mV, so the higher coarse codes never run on
       transistors.
     - The agree bench plants offsets at the worst points of each corner's trim table and beyond
       the range.
     - Agree bench rows agree_worst_residual (0.575 mV at tt, 0.475 mV at ss_1v08_0c, at most
       1.5, CI run) and agree_saturation (0 plants), with plants near 0, at 2c + f/2, at 3.5c, near ±40 mV
       and at 1.2 times each measured range, so coarse ±7 runs on transistors. Open at
       ff_1v32_70c, as for R3. The trim bench measures every coarse code at every corner.
   * - S1
     - serious
     - Fine devices beside coarse devices that are already on add width to a wider side, so their
       step shrinks at high coarse codes (4.2 mV of span at coarse 0 becomes 1.6 mV at coarse 5 in
       the case worked by hand). The next coarse code's lowest fine level can then lie above this
       code's highest, and an offset in that gap raises cal_sat inside the ±40 mV range, although
       every budget of the plan holds.
     - The rule c ≤ 14 f / 1.2 is replaced by a gated row from the trim table: at every corner and
       coarse code, the next code's lowest fine level lies at least one fine step below this code's
       highest. The fine devices are sized to meet it.
     - Trim bench row trim_overlap at every corner; the logic bench's compressive table. Open:
       2.81 fine steps at tt and 4.70 at ff_1v32_70c, but 0.68 at ss_1v08_0c, where the fine span is too small.
   * - S2
     - serious
     - The plan gives clk_sample no longest high time. A square wave is low for 8 clk_conv periods,
       fewer than the 10 decisions, so if the sampling switches closed on its rising edge the last
       two decisions would compare the new input instead of the residue.
     - The controller keeps sample_en low from the falling edge of clk_sample until the tenth
       decision is registered, and the port table states the allowed high time (4 to 12 of the 16
       periods) and that both edges fall on rising edges of clk_conv.
     - Logic bench group "long sample clock high time": clk_sample high for 8 and 12 periods, with
       each code checked against the input sampled at the falling edge. A copy of the controller
       that raised sample_en two decisions early failed it (run once, not kept as a planted fault).
   * - S3
     - serious
     - When the input moves by full scale between samples at 1.32 V, the top plate still sits near
       the old input as tracking starts, and a gate boosted to vin + vdd would see about 2.3 V to
       the top plate for as long as the switch takes to settle.
     - The bootstrap capacitor's bottom plate is fed from both sides of the switch, so it stays
       near the lower of input and top plate and the gate never rises more than a boost above
       the top plate.
     - Bootstrap bench paths leak_rise and leak_fall swing the input by 1 V during hold, so the
       next sample phase starts with the top plate 1 V from the input; the row
       switch_device_voltage gates every pair of terminals at every corner. At ff_1v32_70c the
       largest pair is 1.393 V against 1.452 V (signoff sim bootstrap --corner ff_1v32_70c,
       schematic).
   * - D1
     - serious
     - The fine trim units were 0.15 µm wide, so the narrow-width effect moved them against the
       coarse devices by a factor of 1.9 from ss to ff: the fine step reached 1.68 mV at ff
       (residual −1.67 mV) while the overlap at ss fell to 0.68 of a step.
     - Fine units 0.3 × 3 µm, each its own instance, coarse devices at the pair's length; a
       fine step of at most 1.0 mV at every corner as a project row.
     - Operating-point deck a corner: the 0.3 × 3 µm unit against a 1 × 0.35 µm coarse unit moves
       by −9.3 % from ss to ff (the old unit by +102 %). Trim bench rows trim_overlap and
       trim_fine_step at every corner; cal rows residual_offset and residual_offset_mismatch.
       The cal rows are met on the extracted core. Open: on the extraction the fine step reaches
       1.01 mV at tt and 1.09 mV at ff_1v32_70c and the overlap at ff is 0.46 of a step, because
       the fine step is partly the units' channel charge (see ``signoff/pending``).
   * - D2
     - serious
     - The trimmed offset moved with common mode over the mismatch run (−4.5 mV to 250 mV in one
       sample), which the rows at the corners, with no mismatch and code zero, could not see.
     - Offset bench with the controller, at 0, 250 and 500 mV; the two rows moved onto it, with
       mismatch variants over 8 samples. Mend the larger of the comparator's own change and the
       trim's shrink.
     - Offset bench rows trimmed_offset_250mv and trimmed_offset_vcm at the corners, and their
       _mismatch rows. The latch pair, which passed a third of its threshold error to the input
       at 0 V and an eighth at 250 mV, is now four times the minimum area, and the raw offset's
       change to 250 mV fell from 1.44 to 0.75 mV rms. The vcm row is met over the mismatch run.
       Open: the 250 mV row reads up to +1.41 mV in two of 8 samples on the extracted core, from
       the fine trim's shrink with common mode.
   * - D3
     - serious
     - The top-plate parasitic was 1.49 to 1.82 units, so no dummy could be placed, and the DAC
       and switch benches loaded the plate with fixed capacitors.
     - Unit of 47.9 fF with a dummy of 0.119 unit, shorter strap, switch and drivers of bits 6 to
       8 resized; the DAC bench loads its plate with the comparator and the bootstrap bench with
       the array.
     - DAC bench row dac_parasitic, bootstrap rows switch_settling and hold_droop, dac_settling,
       power and dc. The compact core cut each input's wiring from 48.8 to 33 to 37 fF, and
       power (1.95 µW), dc, settling and droop are met on the extracted core. Open:
       dac_parasitic reads 1.51 to 1.79 units, see ``signoff/pending``.
   * - D4
     - serious
     - Mismatch sample 3 of the cal bench stopped in ngspice with every node NaN, and the trim
       bench restarted its search after such stops.
     - Find the first NaN in a short deck and fix it at its cause; drop the restart.
     - Every mismatch sample of cal and offset gives a value; trim passes in one attempt.
       The mechanism was read from ngspice's source and shown by runs: OSDI evaluates the PSP
       devices at the last Newton iterate, and ngspice
       retries a rejected step from that iterate, so one attempt that fails to converge at
       reltol=1e-4 poisons every shorter retry. The benches now run at reltol=1e-3 with a small
       trtol, every cal and offset sample gives a value, and the trim bench's restart is removed.
       Open: the trim bench on the extracted core still stopped once at tt with trtol=0.1 and runs
       through at 0.2, so the trigger is fragile rather than removed.
   * - D5
     - serious
     - cal took 25 CPU minutes a run, dc 12 and power 9, and CI 37 to 40 minutes before the
       drawn core.
     - cal keeps only the locked figures; the offset against common mode moves to the offset
       bench; trim measures only the trip points its rows use. Budgets: cal 15, dc 10, power 10,
       trim 4, offset 3 CPU minutes at tt.
     - Timed runs in the datasheet; CI's duration in the closing note. The cal bisections
       start from the first check vote and bisect the residual inside ±3.2 mV, and each deck sets
       the truncation error it needs. The converter benches now simulate the extracted core.
       Open: see the datasheet's run times for the benches still over their budgets.
   * - D6
     - moderate
     - rst_n reached every flip-flop with no synchroniser, so a release close to a falling edge of
       clk_conv could leave the search and the sequencer a clock apart.
     - rst_n asserts at once and is released through two flip-flops on the falling edge of
       clk_conv; every other register of the controller takes the synchronised reset.
     - Logic bench group "reset release sweep": 28 releases across one clk_conv period, at both
       edges and 0.5 ns after the falling edge, with a check that no register leaves reset within
       1 ns of a falling edge that did not release it (0 failures; the unsynchronised controller
       failed 3 of them). The flow's recovery and removal checks on all 68 reset pins: worst
       recovery slack 302.5 ns, worst removal slack 0.198 ns (flow bench, fast corner).
   * - D7
     - serious
     - The planted circuit fault lengthened the comparator tail in its schematic, which is no
       longer simulated once the core is drawn.
     - The schematic slip moves into signoff/comparator.toml, where LVS catches it, beside a
       layout slip (a balance switch drain entered on the wrong integration node).
     - signoff's fault check on signoff/comparator.toml: both caught by lvs.
   * - D8
     - moderate
     - Nothing measures how linear the sampling is at a near-Nyquist tone.
     - A sampling bench: both switches sample a coherent 48.4 kHz tone at −1 dBFS through 1 kΩ
       onto their arrays with the comparator on the top plates, and the SNDR of the held
       differential samples is a project row (≥ 70 dB).
     - Row sampling_sndr at every corner: 98.2 dB at tt, 96.7 dB at ss_1v08_0c and 76.5 dB at
       ff_1v32_70c (``signoff sim`` of the sampling bench, schematic switches and arrays, extracted
       comparator). The third harmonic dominates at ff_1v32_70c (−76.6 dBc), and it is the same
       whether the held value is read 60 ns or 6.5 µs after the edge, so it is made while sampling,
       not by leakage. It lies 14 dB below the quantisation noise of an ideal 10-bit converter, so
       the model leaves the sampling distortion out.
   * - E6
     - moderate
     - The datasheet planned calibration for 73 periods, not 164, and named no input for analog
       power.
     - Plan for 164 periods. The power row names its codes, and mid-scale inputs draw more.
     - Datasheet and README, for these parts only.
