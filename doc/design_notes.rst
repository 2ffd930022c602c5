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
   failed gmin and source stepping. The decks now use a 50 ns print step, xtrtol=7 and an .ic on
   both top plates, which brought a 4 µs stretch from 38 s to 11 s with reltol kept at 1e-4. Matrix
   load (device evaluation) is the rest, about 2 ms an iteration for some 350 transistors.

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

Trim bench restarts
   Before the settings above were found, the trim bench's script was made to restart the search from
   the codes already measured when ngspice stopped. The restart stays as a guard and prints a note
   in the command log when it acts. With convstep, convabsstep and cshunt set, the trim runs at tt
   and ff_1v32_70c passed in their first attempt; at ss_1v08_0c the first attempt still stopped,
   after 113 trip points, and the second finished the table.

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
