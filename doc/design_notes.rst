Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix that was made.
The run that showed it is named in each entry.

Controller and bench loops
--------------------------

d_cosim port width
   A 64-bit output port of the controller wrapper gave scrambled bits in ngspice, and a 40-bit
   port left the run spinning. The Icarus interface of d_cosim holds each port in one 32-bit word.
   The wrapper now has two 32-bit output words, with the node lists unchanged.

One Icarus simulation a process
   A second d_cosim instance for the bench loop stopped with "This VVP simulation has already run
   and can not be reused", and left the loop unconnected. ngspice loads libvvp once, so every bench
   now compiles the controller and its bench loop into one image (benches/cal_cosim.sv,
   benches/dc_cosim.sv), and the loop reads the controller's outputs inside it.

Empty flip table in the logic bench
   The bench flips a minority of the five decisions of a vote to show the majority. In Icarus,
   ``$countones`` on a cast loop variable gave a wrong count, so the table was all unknown and no
   decision was ever flipped, and a mutant that used the last decision instead of the majority
   passed. An intermediate variable fixed the count, and the bench now fails if no decision was
   flipped.

A trim table too loose to catch a short fine sweep
   With a nominal table whose coarse codes overlap by several fine steps, a fine sweep that stops
   one step short still ends inside the residual limit, so the planted slip went unseen. The
   compressive table of the logic bench is sized so that between coarse 6 and 7 the overlap lies
   between the top fine step of coarse 6 and the bottom fine step of coarse 7, where only the full
   sweep reaches the level.

Hand-over phases
   The first check schedule reached only 7 of the 16 phases of clk_sample, because the votes after a
   conversion always start at the same slot. The number of check votes now runs from 1 to 16.

Simulation time of the whole converter
   The first dc run took 4.8 CPU minutes for 30 µs, 12 ms a time point. Three causes were found
   with ngspice's rusage: the 2 ns print step capped every time step at 2 ns; XSPICE devices cut
   trtol to 1 unless xtrtol is set; and the floating top plates sent the operating point through
   failed gmin and source stepping. The decks then used a 50 ns print step, xtrtol=7 and an .ic on
   both top plates, which brought a 4 µs stretch from 38 s to 11 s with reltol kept at 1e-4. Matrix
   load (device evaluation) is the rest, about 2 ms an iteration for some 350 transistors.

Reset release
   The controller's registers took rst_n directly, so a release near a falling edge of clk_conv
   could let the sequencer, the search and the SAR register leave reset on different edges. The
   logic bench now flags any register whose reset rises within 1 ns of a falling edge that did not
   release it, and on the unsynchronised controller it caught releases 0, 0.5 and 624.5 ns after a
   falling edge. rst_n now asserts at once and is released through two flip-flops on the falling
   edge, and every other register takes the synchronised reset. The controller starts two periods
   later, so done_clocks reads 2 higher in the cal and offset benches.

Detailed routing time of the controller
   On the platform's own routing tracks, which miss the cells' 0.48 × 0.42 µm grid, the detailed
   router needed 27 iterations (353 s of a 468 s flow) to clear two Metal3 spacing violations
   between VDD and output pins. With Metal1 to Metal5 tracks on the cell grid it settles in 4
   iterations, and the whole flow takes about 200 s of CPU time (flow bench). A wider layer
   adjustment of the global router made no difference on its own and was left out.

Sampling switch, DAC and clock gate
-----------------------------------

Switch channel length
   A long-channel main switch leaks more in this kit: at ff 70 °C with Vgs = 0 the devices with L
   from 0.3 to 4 µm leak 3 to 7 nA/µm, against 0.9 nA/µm at 0.13 µm. The main switch is minimum
   length at 0.4 µm width.

Full boost referred to vin
   Gate to drain reached 1.79 V at tt when the switch closed on a top plate 1 V away from vin. The
   bottom plate of the bootstrap capacitor is now fed from both sides of the switch (xinput and
   xinput_top), so it follows the lower terminal, and the boost is about 0.7 vdd at the top of the
   input range.

Gate discharge
   A cascode discharge path to vss sees about vin plus the boost less vdd plus Vt before the gate
   moves, over the limit at ss with the boost that tau needs, and a vdd-gated cascode to the bottom
   plate cannot turn off with vin near vdd, so the switch stayed on in hold. A latch on on_gate,
   kicked by a 14 fF capacitor from hold, now releases the gate to boost_bottom.

Two stable hold states
   That latch can sit either way, and the operating point came up with the switch on. A cascoded
   clear path to vss, active only in hold after hold_late, sets it.

Charge path reopening the switch
   With its enable on sample, vdd refilled the bootstrap capacitor during turn-off and closed the
   switch again at low inputs (gate back at 0.95 V in hold). The enable now uses sample_late.

Edges below ground
   The hold edge drove boost_bottom to −0.17 V and the gate to −0.12 V, and the long-channel delay
   inverter undershot to −0.36 V. 38 fF on boost_bottom, a 5 fF capacitor from gate to bottom plate,
   a reordered series pull-down and a 6 fF load on the delay inverter keep every node above −0.1 V.

DAC settling
   Even bit 0 took 44 ns to settle, because the other bottom plates, held by minimum drivers,
   recover with their own time constants (5.1 pF on bit 8). The drivers of bits 6 to 8 are sized
   for those tails; the worst step is 143 ns at ss.

Parasitic larger than a unit
   The counted top-plate parasitic is 1.63 units (comparator input 14 fF as estimated, TopMetal1
   strap 14.4 fF, run 3.7 fF, switch 0.5 fF), so the dummy of one unit less the parasitic would be
   negative and none is placed. The row dac_parasitic stays open with this figure.

Larger unit with a dummy
   With the comparator on the top plate in the DAC testbench, the parasitic of the resized
   comparator, the switch and the wiring was 41.8 fF at tt, 0.87 of a 47.9 fF unit (5.6 µm
   square), where the plan had assumed 0.83. It moves −8 % at ss_1v08_0c and +11 % at ff_1v32_70c,
   so the dummy (0.119 unit, 1.9 µm square) is sized for the middle of the ss and ff figures, and
   parasitic plus dummy read 0.921, 0.992 and 1.085 units (dac bench, comparator schematic without
   its input wiring). The strap estimate fell from 18.1 to 10.9 fF with column strips that end over
   their own top plates and the comparator beside the middle of the array. The drawn core then
   added about 49 fF of input wiring, and the row is missed again (see the layout notes).

Sampling switch into the larger array
   The 24.5 pF array gave τ = 104 ns at ss_1v08_0c with a 1.1 µm switch and the 28 fF boost
   capacitor. A 41 fF boost capacitor with a 1.2 µm switch gives 81 ns. The switch stays at
   1.2 µm because the hold droop at ff_1v32_70c was 0.42 mV at 1.4 µm.

Leakage in the DAC testbench
   At ff_1v32_70c the open switch leaks up to 0.1 mV a period into a top plate near 0 V, which
   made the weight-based parasitic about 0.03 unit too large until each level was corrected for
   its own drift over the neighbouring period.

Whole converter
---------------

Calibration stopped at the end of the trim range
   The first whole-converter run at tt, with an early comparator, raised cal_sat and read every code
   about 10 low, because the coarse search walked up the coarse codes with shorted inputs. The trim
   tables of that comparator draft, from its trim bench, had coarse steps of 10 to 14 mV at 0 V common
   mode and fine steps of the wrong sign. The trim array was redesigned (sizes, and a matching switch
   and drain load on the other side's integration node), and the dc bench at tt then converted within
   1 LSB.

"Timestep too small" in the cal, dc and trim transients
   The cal transient stopped with "timestep too small" at ss_1v08_0c and in 5 of 8 mismatch samples,
   the dc transient at ss_1v08_0c, and the trim transient at tt and ff_1v32_70c, each time in a
   comparator regeneration a few nanoseconds after a rising clock edge, mostly with "cause
   unrecorded" and no trouble node. The step was cut by 8 for non-convergence from a few hundred
   picoseconds down to below the minimum step, so the time point failed at every step size.

   The trim bench at tt stopped at 9.827 µs on every run, a reproducer of 70 s. itl4=500 and
   gmin=1e-10 left the stop where it was. With convstep=100 and convabsstep=100 the same run passed
   9.827 µs with its first 18 trip points identical to the failing run. So one cause is XSPICE's
   convergence limiting of code-model inputs: an analog input of the adc_bridge may move by at most
   a quarter of its value or 0.1 V between Newton iterations, and each limited iteration counts as
   unconverged without naming a node.

   With that limit lifted, the cal mismatch run at tt still stopped in 3 of 9 runs (the nominal run
   and samples 5 and 6, at 88 to 112 µs), and the dc run at ss_1v08_0c at 124.7 µs, now mostly with
   "trouble with node vref". With ngdebug set, a run that stopped this way reported every node,
   vref first, as NaN at each attempt: once an iterate turns NaN, ngspice starts every smaller step
   from it, and the PSP devices, compiled through OSDI, have no predictor or voltage limiting to
   bring the iteration back. Where the first NaN arises (a device evaluation or the solver) has not
   been found. Adding cshunt=1e-17, 10 aF from every node to ground, removed these stops in the
   same nine cal runs and the dc run, but sample 3 then stopped the same way at 250.9 µs.
   Trapezoidal integration, and copies of the bridge inputs raised by 1 V, had each passed some
   stops but left others. The whole-converter benches (through benches/katsar_tb.inc) and the trim
   deck set convstep, convabsstep and cshunt; the stop of sample 3 stays open.

   The remaining stops came from the Newton tolerance. OSDI evaluates the PSP devices at the last
   Newton iterate, and when ngspice rejects a time point it cuts the step without restoring that
   iterate, so one attempt that fails to converge starts every shorter retry from the same failed
   point. With reltol=1e-4 that happened now and then in a slow regeneration close to a trip point.
   Offset mismatch sample 6 at tt stopped at 47.83 µs, 14.6 ns into such a decision; paused one
   point earlier and resumed unchanged it stopped at the same time, and resumed with reltol=1e-3 it
   ran on. A truncation error seven times looser at reltol=1e-4 still stopped (at 59.08 µs), so the
   step size is not the trigger. The benches now use ngspice's default reltol of 1e-3 with
   trtol=0.1, which keeps the truncation error where reltol=1e-4 had it, and the cal, power and
   offset decks raise trtol to 0.3, dc to 1. Offset samples 6 and 7 and the trim bench at the three
   corners then ran through in their first attempt, and the trim bench's restart was removed. The
   exact iterate that fails first was not observed.

Trim that shrinks with common mode
   The trim table at tt (trim bench) gives 53.5 mV at coarse +7 and 0 V common mode but about 44 mV
   at 500 mV, so a large trim code set at the final-bit common mode leaves several millivolts at the
   first decision. At the corners, with no mismatch drawn, the calibrated code stays near zero and
   the cal rows of offset change with common mode are met; in the mismatch run at tt the change to
   250 mV reaches −4.5 mV (sample 4, cal bench with ``--samples 8``), where those rows, which judge
   the corners only, would allow ±1 mV. The gm/Id of the input pair and trim devices over common mode (R4) has not been measured
   yet, and the trim is to be made to follow the pair more closely.

Comparator and trim array
-------------------------

Drain-side switches reversed the trim
   A closed enable switch and the trim drain add capacitance to the integration node, which
   outweighed the unit's current at 0 V common mode: fine +1 read −2.8 mV in the trim bench. A
   matching switch and drain copy on the other integration node, closed by the same enable,
   cancels the load.

Corner shift of short against long devices
   The current ratio of an L = 1 µm device to an L = 0.13 µm device was 0.56 at tt, 2.1 at ss and
   0.19 at ff, so fine and coarse steps moved apart over the corners. The pair and coarse devices are
   now 0.35 µm long and the fine devices 0.7 µm; the fine to coarse ratio still spreads by about 1.7
   between ss and ff.

Pair in triode at 0 V at ff
   With its bulk on the tail, the input pair left saturation at 0 V common mode at ff, and
   decisions at ±1 mV came out wrong. The pair and trim bulks are now at vdd.

Weak inversion against decision time
   A weak-inversion tail met R4 but gave 58 ns decision time at ss against the 20 ns limit. The tail
   stays current-limited in moderate inversion, so the trim shrinks with common mode (see the note
   above). Not fixed.

Trim decision read as unknown
   With the new tolerances one trim decision at ss_1v08_0c, its input within microvolts of the trip
   point, resolved just as the clock fell, and the search refused to print its figures. The search
   takes such a decision as 0 and goes on, and any unresolved decision still withholds the figures.
   The trim deck's trtol of 0.2 gave none at any corner on the extracted core (CI run on commit
   28ee2f2).

Check raised right after cal_done
   When the cal bench raised check in the clock after cal_done, the last vote of the search became a
   check vote, the search stopped one fine step short, and the residual read +0.525 mV instead of
   −0.525 mV at tt. The bench loop waits three clocks before it raises check.

Fine step too large at ff
   With the final sizes the fine step reaches 1.07 mV at tt and 1.68 mV at ff_1v32_70c (trim bench),
   against the plan's 0.8 mV, because the fine span was widened until adjacent coarse codes
   overlapped at ss_1v08_0c, and the trim grows about 1.6 times from ss to ff. The search ends on
   the level nearest the offset on the side of the first vote, so the residual can reach a whole
   fine step: the cal bench gave −1.67 mV at ff against the 1.5 mV limit. The earlier run at ff gave
   −1.36 mV with the same comparator, as the last votes fall at other levels when the simulator
   settings change. Not fixed: the fine devices need a span that tracks the coarse step over the
   corners (fine and coarse at the same length, or a fine array split by corner-independent ratios),
   so that overlap at ss and step size at ff can both hold.

Narrow fine units against the corners
   The 0.15 µm wide fine units of the first cut followed the narrow-width effect, not the pair. In
   an operating-point deck at each corner (|Vds| = 0.5 V, bulk at vdd, |Vgs| = 0.5 V), the current
   of a 0.15 × 0.7 µm unit against a 1 × 0.35 µm coarse unit was 0.0715 at ss_1v08_0c, 0.1105 at
   tt and 0.1445 at ff_1v32_70c, twice as much at ff as at ss. A 0.3 × 3 µm unit gave 0.0772,
   0.0744 and 0.0700 (−9.3 % from ss to ff), and 0.0879 to 0.0793 (−9.8 %) at |Vgs| = 0.45 V.
   The fine units are now 0.3 × 3 µm, each its own instance.

Long fine units reversed the fine step
   With 0.3 × 3 µm units and the drain copies of the first cut as their balance, fine +1 read
   −2.6 mV at tt and −0.96 mV at ss_1v08_0c (trim bench, schematic). Once the integration node
   nears the tail, an enabled long unit in triode hands part of its channel capacitance to that
   node, and that charge grows with W·L while the current falls with L. The balance on the other
   node is now a gate capacitor per unit, with its gate on that side's input, so that it inverts
   at the same node voltage as the unit leaves saturation.

Balance length sets the fine step
   The fine step depends on the length of those gate capacitors, mostly at ff_1v32_70c: 1.5 µm
   gave 0.5 mV steps at ff and 2.25 µm gave 1.4 mV. At 1.85 µm the largest fine step is 0.99 mV
   at ss_1v08_0c, 1.11 mV at tt and 0.96 mV at ff_1v32_70c (trim bench, schematic with wire
   estimates). The capacitive part also halves the fine step from 0 V to 250 mV common mode.

Minimum enable switches filtered the trim
   0.15 µm switches in front of the groups of two and four fine units made them worth 0.49 and
   0.40 of a unit each, and the step from fine 3 to fine 4 was 0.04 mV at ss_1v08_0c. The fine
   switches are now as wide as the units they enable, and the coarse switches about 0.7 of the
   device width, which raised the coarse step at ss by 10 %.

Coarse step grows with the corner, the fine step hardly does
   The coarse step grows about 1.6 times from ss_1v08_0c to ff_1v32_70c, the fine step much less,
   so the overlap is tightest at ff and the range smallest at ss. The coarse widths were cut in
   steps (0.935 to 2.13 µm down to 0.66 to 1.49 µm), with the middle codes a few percent below equal
   steps, so that the overlap at ff reaches 1.05 fine steps while the range at ss stays at 43 mV.

Fine step at tt, three attempts
   The row trim_fine_step (at most 1.0 mV) is missed at tt on the schematic. Each attempt was run
   with the trim bench at the three corners:

   1. Balance capacitors 1.5 µm long: 0.77 mV at tt, but the step at ff_1v32_70c fell to 0.5 mV
      and the overlap at ff went negative.
   2. Balance 1.85 µm and the coarse widths scaled by 0.92: 1.125 mV at tt, overlap 0.41 at ff.
   3. The coarse steps shaped a further 2 to 2.5 %: overlap 1.05 at ff and range 43.1 mV at ss,
      with the step at tt still 1.11 mV.

   The fine step needs to be made of current alone (the unit's channel kept off the integration
   node, for example by a cascode between unit and switch) before it can track the coarse step.

Offset against common mode over the mismatch run
   The offset bench's mismatch run at tt (8 samples, schematic with wire estimates) separates two
   causes of about equal size. The raw offset's own change from 0 V to 250 mV fits −0.42 times the
   raw offset less 0.70 mV, with 0.93 mV of scatter, as the pair leaves saturation at 0 V with the
   minimum-size latch devices behind it (sample 4: raw −8.6 mV, change +3.6 mV). The trim also
   shrinks by about 0.5 mV a fine step from 0 V to 250 mV (fine +2 reads 2.14 mV at 0 V and 1.04 mV
   at 250 mV). The trimmed offset then moves by −1.97 to +2.66 mV to 250 mV and −1.91 to +2.59 mV
   to 500 mV over samples 1 to 7, against ±1 and ±2 mV. Not mended: the fine array must first be
   made of current alone (see above), and the latch devices sized for their mismatch.

Latch pair mismatch against common mode
   A short deck that put a fixed voltage in series with the gate of one device at a time (bare
   comparator schematic, tt, slow differential ramp, 0.1 mV resolution) shows how each device's
   threshold error reaches the input. The pair passes it whole at 0 V and at 250 mV. The
   cross-coupled PMOS pair of the latch (0.5 by 0.13 µm) passes 0.34 of it at 0 V but only 0.12 at
   250 mV, because the pair is near triode at 0 V when the latch fires, and the NMOS hold pair
   passes 0.02. The minimum-size latch PMOS, with about 14 mV of threshold spread, was thus the
   largest part of the raw offset and of its change with common mode. They are now 1 by 0.26 µm,
   four times the area. Over the offset bench's mismatch run (tt, 8 samples, schematic with the
   first drawn core's wire loads) the raw offset's spread fell from 3.38 to 2.43 mV and that of its change to
   250 mV from 1.44 to 0.75 mV. The trimmed offset now moves by −1.16 to +0.22 mV to 250 mV and by
   −1.28 to +0.28 mV to 500 mV, and every sample gives a value. The decision time at ss_1v08_0c
   fell from 21.38 to 20.12 ns (comp bench, same schematic), for a reason not studied. Sizes of 1 by 0.35, 1.5 by 0.35 and 2 by 0.5 µm gave 21.43,
   22.95 and 27.18 ns, and 0.7 by 0.2 µm gave 19.56 ns.

   The one sample still outside ±1 mV (sample 2, −1.16 mV) has a small raw change (−0.38 mV) and a
   fine code of −4, whose correction shrinks by about a fifth from 0 V to 250 mV. The tail switch
   enters triode as the common mode rises, so the pair's current falls and its inversion level
   changes, and a trim made of extra input width scales with the pair's Id/gm while a threshold
   offset does not. A tail current that holds over common mode would mend it, and that needs a
   bias the plan does not have.

Bare schematic at loose tolerance
   The deck above first ran at the benches' reltol of 1e-4 with Gear integration. On the bare
   schematic, with no wire loads, it decided a steady +0.1 mV input wrongly from the second clock
   on, and a slow ramp gave scattered decisions over ±3 mV. With trtol=1 or reltol=1e-5 every
   decision was right, at 45 and 58 % more CPU time. The floating trim drain and balance nodes,
   which have only junction capacitance there, are the likely cause, though this was not proven.
   On the schematic with the first drawn core's wire loads, which the converter benches then
   simulated, the offset bench gave the same figures at reltol 1e-5 as at 1e-4 (within 0.06 mV over
   its 8 mismatch samples), and at 1e-5 its samples 6 and 7 ran through. With the benches' later settings (reltol=1e-3 and trtol=0.1 or 0.3) the same deck
   decided correctly and ran faster, while trtol=0.5 stopped with "timestep too small".

Comparator core layout
----------------------

Kit generator at minimum width
   A 0.15 µm device with the generator's default gate contact puts the contact metal 0.16 µm from
   the drain metal (rules M1.b, M2.b and V1.b). The gate contact is raised (gate_to_polycont
   0.40 µm), and where two switches share a drain the inner one goes to 0.95 µm so that the
   contacts are staggered.

LVS hides uneven splits
   Integer division in the script split the 6 µm input pair into 1, 1, 1 and 3 µm fingers, and LVS
   still matched because netgen merges parallel devices. Only the extracted widths showed it. The
   generator also rounds widths to 10 nm without a message, so split trims are drawn on that grid;
   the 0.975 and 1.285 µm coarse devices come out 0.51 % and 0.39 % narrow, inside the LVS
   tolerance.

Wiring asymmetry and the offset
   Each of these alone moved the offset by more than 4 mV at ss_1v08_0c and 0 V common mode, in a
   sequence deck on the extracted core: 2.2 fF more on one latch node, and 0.09 fF more reset
   coupling on one latch node. 0.05 fF of unequal coupling between an integration node and its own
   latch node gave about 1.5 mV. Pairs of sensitive nets are therefore routed as mirror images,
   nested between guard tracks, with the clock and sensitive tracks nearest the row.

Decision time of the drawn core
   The first routed core took 23.2 ns at ss_1v08_0c (comp bench, extracted) against 20 ns, with
   55 fF of wiring on intp, 78 fF on tail and 14 fF on the latch nodes. Splitting every trim over
   both halves of the centroid first made it worse (24.7 ns, tail 89 fF), because the tracks
   joining the halves crossed the centre line. Balance copies in rows of their own, shorter fine
   rows, the input pair in two short rows between the switches and the latch, and a narrower
   clearance around sensitive trunks brought it to 17.7 ns in 4818 µm². Moving the output latch's
   cross-coupled devices to the centre line looked like a 1 ns gain, but it raised the layout
   offset from 0.5 to 0.75 mV to 1.0 to 1.25 mV, and the 1 mV input of the bench had simply grown
   larger, so it was taken back. Layout changes are checked with an offset deck as well as the
   decision time.

Trim balance broken by wiring
   The first two layouts passed DRC and LVS, but on the extracted core the fine trim levels at
   coarse 0 ran from −15.6 to +4.6 mV and were not monotonic (trim bench, tt), and the residual
   after the search exceeded 4 mV (offset bench, tt). Each enable joins a trim drain node to one
   integration node and a balance node to the other, and the circuit relies on equal capacitance
   on the two: a balance node about 1 fF heavier than its drain node moves the trip point by about
   3.5 mV. The balance copies sat in rows of their own, so the wiring of a pair differed by up to
   9.5 fF. Each copy now takes the mirror place of the part it balances in the same row, the two
   nets of a pair nest like intp and intn, and a padding table lengthens the lighter net's track,
   which brings every pair within 0.15 fF. The fine levels at coarse 0 are then monotonic but for
   one step of −0.5 mV between fine +3 and +4, with a mean step of 0.96 mV (trim bench, tt,
   extracted). The padding lengths come from the extraction and must be set again whenever the
   trim rows change. The cost is large: these nets carry 10 to 35 fF each, tail 76 fF and each
   input 49 fF, the core grew from 4818 to 7896 µm², and the decision time at ss_1v08_0c rose to
   19.89 ns against 20 ns. Short local wiring needs one switch per half of the centroid in the
   schematic, which is not done yet.

Input wiring and the top-plate parasitic
   Because every trim is split over both halves, the input trunks run over every trim row, and the
   extracted wiring of each input is 49 fF. Lumped into the comparator's schematic as a wire load,
   it raises the top-plate parasitic plus dummy to about 1.9 units (dac bench), so dac_parasitic
   is missed again. A unit large enough to carry it would take the reference power past the
   design line, so the input trunks or the trim gate area on the inputs must shrink.

Converter benches on the extracted core
   With the comparator's extraction in the converter benches, each run took about twice the CPU
   time of the schematic (offset bench at tt 712 s against 313 s, comp 20 s against 11 s), which
   would have taken CI past its time limit with eleven cal runs. The converter benches therefore
   simulated the comparator's schematic with wire loads lumped from the extraction, and the
   extracted core was simulated in signoff/comparator.toml only. On the compact core the
   extraction costs little (cal at tt 983 s extracted against 1067 s lumped, offset about 1.15
   times, trim about twice), so the converter benches now simulate the extraction and the lumped
   loads and their script are gone.

Lumped wire loads against the extracted core
   Lumping every net's extracted wiring whole to ground made the comparator's schematic much slower
   than its extraction: 16.36, 25.85 and 14.17 ns at tt, ss_1v08_0c and ff_1v32_70c (comp bench)
   against 11.80, 19.89 and 8.58 ns extracted. Counting a coupling capacitor between two signal nets
   half on each net gives 13.28, 21.38 and 10.93 ns, still slower, so the row decision_time is missed
   at ss on the schematic while the drawn core meets it. The lumped loads also raise the comparator
   energy to 815 fJ a decision at tt, against 382 fJ with the earlier estimates and 604 fJ on the
   extracted core (comp bench in signoff/comparator.toml), and the analog power to 2.21 µW (power
   bench, tt). Scaling the comparator's share of the vdd power (about 10 decisions a conversion) to
   the extracted energy puts the total near 2.0 µW, with no margin; this is an estimate, not a run. Both figures carry the drawn core's wiring of the tail (76 fF), the
   reset line (28 fF) and the 40 trim drain and balance nodes (10 to 35 fF each), and a more compact
   core with one enable switch per half of the centroid is the fix.

Compact core
   The first drawn core routed every net in channels between the rows, so the inputs ran over every
   trim row and the trim drains crossed the channels. The core is now drawn with its rows mirrored
   about the centre line and the enable switches in a spine down the middle of each trim row, so
   that each trim drain is a short track across its row. The inputs run on metal5 right over the
   trim gates, the tail is a metal1 bus in each row, and the integration nodes run on metal4 over
   the spine. The area fell from 7896 to 2567 µm² and the extracted wiring from 973 to about 385 fF:
   inputs 36.7 and 33.0 fF (from 48.8 and 48.5), tail 58 fF (76), reset 19 fF (28), trim drain and
   balance nodes 1.9 to 7.7 fF (11 to 35), while the integration nodes rose from 20.8 to 25.2 fF
   because their trunk runs the whole height. The height of 93 µm is set by the track zones, not
   the devices. With the latch pair at 1 by 0.26 µm the extracted core decides in 10.53, 14.23 and
   8.43 ns at tt, ss_1v08_0c and ff_1v32_70c and takes 523 fJ a decision at tt
   (signoff/comparator.toml).

   Several slips of this layout were met on the way. One pair row faced its drains inwards and the
   other outwards, so intp lay beside the tail and intn beside the vdd dummies, and the 1 mV
   decision failed at tt and ff; both rows now face their drains outwards. The latch nodes had
   different neighbours (6.7 against 8.3 fF) and the comparator chose latchp for every input up to
   ±10 mV; mirror pairs whose tracks overlap now lie on neighbouring tracks between vdd guards. With
   the guards right beside the latch nodes the decision took 23 ns at ss, and a free track around
   each sensitive pair brought it back. The enable switches were more than 20 µm from a substrate
   tap (latch-up rule LU.b), so every trim row now ends in substrate taps. Each fine gate-capacitor
   copy carries its node on two stripes, so the balance nodes were up to 2.4 fF heavier than the
   unit drains until each got a metal2 bar and a padded track. A coarse inp trunk and a fine inn
   trunk on metal5 overlapped in one zone; LVS caught it, and the script now checks the spacing of
   its trunks.

Rows missed with the drawn core, attempts so far
   Each attempt below was a sign-off or bench run of the whole design at the three corners. "Lumped"
   is the comparator's schematic with wire loads lumped from an extraction, which the converter
   benches simulated until the compact core; "extracted" is the core's own extraction, which they
   simulate now.

   dac_parasitic (1 ± 0.1 unit):

   1. 20 fF unit, no dummy, strap estimate 18.1 fF: 1.49 to 1.82 units (dac bench, first cut).
   2. 47.9 fF unit, dummy of 0.119 unit, strap estimate 10.9 fF, comparator schematic without its
      input wiring: 0.921, 0.992 and 1.085 units at ss, tt and ff (dac bench), met.
   3. The same array with the first drawn core, lumped: 1.67, 1.81 and 1.98 units (sign-off run of
      05b1bf0).
   4. The compact core, which cut each input's wiring from 48.8 to 36.7 fF: 1.50, 1.62 and 1.77
      units lumped (dac bench at each corner), and 1.51, 1.63 and 1.79 units extracted (sign-off
      run of the commit that moved the converter benches onto the extraction). Not met. A unit that
      carries this parasitic at 0.83 of itself would be about 87 fF, and the reference power, 1.36 µW
      at 47.9 fF, would rise to about 2.5 µW. The parasitic itself must shrink: trim gates that leave
      the inputs when disabled.

   decision_time (20 ns at ss_1v08_0c): 25.85 ns and 21.38 ns on two lumped estimates of the first
   drawn core, whose extraction gave 19.89 ns. With the latch pair at 1 by 0.26 µm, 20.12 ns on the
   same estimate. The compact core decides in 14.23 ns extracted (signoff/comparator.toml) and 13.87
   ns in the converter's sign-off, met.

   analog_power (2 µW at tt): 2.21 µW with the first drawn core lumped (sign-off run of 05b1bf0),
   1.99 µW with the compact core lumped, and 1.95 µW extracted (power bench), met, though above the
   1.8 µW design line.

   trimmed_offset_250mv_mismatch (±1 mV, offset bench, tt, 8 samples):

   1. First drawn core, lumped: −1.22 to +1.66 mV in 6 samples, two stopped in ngspice.
   2. Latch pair at 1 by 0.26 µm, same estimate: −1.16 to +0.22 mV, every sample with a value.
   3. Compact core, extracted, with the benches' present tolerances: −0.34 to +1.41 mV, samples 2
      and 7 outside. Not met. The remaining part is the fine trim's shrink with common mode (see
      Latch pair mismatch against common mode).

   trim_fine_step and trim_overlap on the extracted core (at most 1.0 mV, at least 1 fine step):
   with the balance capacitors at 1.85 µm the compact core's extraction gives 1.01, 0.89 and 1.14 mV
   and an overlap of 1.32, 1.59 and 0.51 steps at tt, ss and ff (trim bench at trtol=0.2; at the
   earlier reltol=1e-4 it gave 1.01, 0.89 and 1.11 mV). At 1.75 µm the lumped schematic met both rows at every corner (0.975, 0.84 and 1.00
   mV), but the extraction gave 1.075, 0.93 and 1.16 mV with an overlap of 0.83 at ff, so the length
   stays at 1.85 µm. These follow the three attempts at tt above (Fine step at tt, three attempts);
   the fine step must be made of current alone before it can track the coarse step.

Cal stop after the reset synchroniser
   With reset released through the controller's two-stage synchroniser, every event of the cal
   bench moved two clk_conv periods later, and the run at ss_1v08_0c stopped with "timestep too
   small" on vref at 30.3 µs (CI run on commit 18b219c), where the same deck had run through before.
   Three truncation errors were tried on the same netlist at ss_1v08_0c: 0.25 and 0.4 ran through
   with the same figures (residual −0.625 mV, 73 clocks), and 0.2 was stopped unfinished for time.
   The deck now uses 0.25. It is the same fragility as the other simulator stops, moved by a change
   of timing, not cured.

Model and agreement
-------------------

Trim codes missing under noise
   The first model bench measured only the trim codes of the noiseless search. At the locked
   corners the comparator's own offset (−0.175 mV at tt) lies within one noise sigma of zero, so a
   noisy first vote sometimes went the other way, reached fine code +7 and stopped on a missing
   line of the parameter file. The bench now measures the whole fine table at coarse zero and one
   coarse code past the noiseless reversal.

Comparator noise needs a stand-in bias
   With the clock held high the comparator's DC solution is latched and carries no pair current,
   so .noise on the whole comparator gives nothing useful. The noise deck copies the input pair and
   the tail device out of the run's comparator netlist and biases them as in integration. Their
   input-referred noise is integrated up to 1/(2 T), where T is the integration time measured in
   the same run, and the latch and the reset noise of the integration nodes are left out, so the
   figure (0.174 mV at tt, model bench) is a lower estimate.

Residual spread at a fixed offset
   The first spread of the calibrated residual was taken over seeds at the comparator's own
   offset. At ss that offset sat within a noise sigma of a trim threshold, where a majority of five
   is as much a coin toss as one decision, and the spread read 0.35 mV for one decision a vote and
   0.46 mV for five. Each seed now plants an offset uniform over ±2 mV and is compared with the
   noise-off search of the same plant (0.432 and 0.262 mV at tt, model bench).

Stops in the model's trip deck
   The trip deck stops now and then with "timestep too small", each time at the same instant
   whatever the Newton iteration limit (itl4=40 was tried). With trtol alone changed on the same
   draws, 0.2 stopped mismatch samples 5 and 7 at tt, 0.3 the ss corner and 0.1 sample 1. Reading
   the clock source and the buffered decision, instead of the comparator's own clock and output
   pins, let samples 5 and 7 through at 0.2, but sample 8 then stopped at 4.35 µs on the clock
   node. A second attempt of a stopped deck at another tolerance gave values in every sample, but
   it was removed, because it hides a stop instead of curing it. sndr_mismatch stays open.

Trim levels at the converter's clock
   The agree bench first took its trim levels from a deck clocked like the trim deck, a 100 ns
   period with 40 ns of evaluation. Clocked at 1.6 MHz, the same comparator at tt gave trip points
   0.09 mV higher at code zero, 0.21 mV lower at coarse +2 and 0.74 mV lower in magnitude at coarse
   −5. The AND cell, the trim buffers and a 1 kΩ source moved them by 0.09 mV at most, so it is the
   clock, most likely the charge left on the nodes behind open trim switches. The level deck now
   clocks the comparator at 1.6 MHz through the AND cell, and its own offset agrees with the search
   deck's within 0.02 mV at tt. The trim bench and the model's trip deck still use their shorter
   periods, and what that moves in their figures has not been measured.

Stops in the agree decks
   Both agree decks stop now and then with "timestep too small", 8 to 25 ns after a rising clock
   edge, while the latch regenerates, sometimes naming the AND cell's inner node, the comparator
   clock or vinp. Each stop repeats on an identical deck and moves or disappears with any change of
   tolerance, shunt capacitance or input sequence, and no setting was found that removes them at
   every corner. The decks use the converter benches' settings (reltol 1e-3, trtol 0.1, cshunt
   1e-17), which run through at tt and ss; the level deck stops at 74.07 µs at ff_1v32_70c.

Fine levels beside an active coarse code
   The model adds the fine levels measured at coarse zero to each coarse level. On transistors the
   fine step changes beside an active coarse code, so at tt the −40 mV plant ends at coarse −6 fine
   +1 in both, with residuals of −0.075 mV on transistors and −0.517 mV in the model, which takes
   0.442 of the 0.6 mV of model_agreement (agree bench, tt, CI run). The margin comes from planting midway between levels,
   not from the model. Fine levels measured at the end coarse codes would let the model follow the
   shrinking fine step.
