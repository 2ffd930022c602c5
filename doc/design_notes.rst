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

"Timestep too small" in the cal transient
   With the final comparator sizes the cal transient stops with "timestep too small" at
   ss_1v08_0c (at 61.6 µs) and, with trtol at 7, also at tt (at 24.7 µs). The stop falls in a
   comparator regeneration a few nanoseconds after a rising clock edge, while the bisection holds the
   input within a few tens of microvolts of the trip point. Gear integration, itl4=100 and 1 Tohm
   shunts did not remove it at ss; trtol back at 1 removed it at tt. The cause is not found yet, and
   the calibration rows at ss and in the mismatch run stay open. In the CI run the trim bench's
   transient stopped the same way at tt (30.3 µs) and ff_1v32_70c (55.9 µs), and 3 of the 8
   mismatch samples of the cal bench stopped too, so the comparator's regeneration is the place to
   look first.

Trim that shrinks with common mode
   The trim table at tt (trim bench) gives 53.5 mV at coarse +7 and 0 V common mode but about 44 mV
   at 500 mV, so a large trim code set at the final-bit common mode leaves several millivolts at the
   first decision. At the corners, with no mismatch drawn, the calibrated code stays near zero and
   the cal rows of offset change with common mode are met; the mismatch run has not given a value
   yet. The gm/Id of the input pair and trim devices over common mode (R4) has not been measured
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
   The trim bench's transient also stops with "timestep too small" at a regenerating decision. Its
   script restarts the search from the codes already measured; in the CI run the tt and ff trim runs
   still ended without figures. The restart works round the stop and does not cure it.
