Top-plate parasitic estimate
============================

Each DAC half carries 511 unit capacitors of 47.9 fF (cap_cmim, 5.6 µm square) on one top
plate. Any capacitance on that plate which the bottom-plate drivers do not switch adds to the
divisor of every bit weight, so full scale shrinks by the parasitic in units over 512. A dummy
capacitor of about one unit less the parasitic (cap_cmim, 1.9 µm square, 5.7 fF), with its
bottom plate on vss, brings the plate to 512 units. The wiring is estimated from the floor plan below until the array is drawn. The
comparator input and the sampling switch are measured, because the DAC testbench loads the
plate with both.

Floor plan
----------

The units sit on a 6.2 µm pitch (5.6 µm plate and 0.6 µm gap) in 22 columns of 24 rows,
136.4 µm by 148.8 µm. The 528 sites hold the 511 units, the dummy and 16 fill units with
grounded plates. A ring of grounded edge units one site wide surrounds them, and its top
plates are contacted by a 1.64 µm TopMetal1 strip along the outer half of the ring.

A 2 µm TopMetal1 strip runs down the middle of each column and stops over the last unit of
the column, so that its edges lie over its own top plates. A spine across the middle row joins
the strips. The comparator sits against the middle of one long side of the array, and the spine
reaches its inputs through 16 µm of 2 µm TopMetal1.

Contributions
-------------

Wire values are those of the Magic extraction rules of the IHP SG13G2 PDK (TopMetal1 section):
5.65 aF/µm² of area and 37.4 aF/µm of perimeter to substrate, and a sidewall coupling of
162.2 aF/µm divided by the spacing plus 0.343 µm.

A strip edge over its own top plate is shielded by that plate and is not counted. The bottom
plates under the strips move with the bits and repeat for every unit, so they appear as a
slightly larger measured unit and not as parasitic.

==============================  ================================================  ======  =====
Part                            Counted as                                        fF      units
==============================  ================================================  ======  =====
Column strips against the ring  2 × 148.8 µm of outer strip side and 44 strip     9.3     0.19
                                ends of 2 µm, 6.36 µm from the ring strip
                                (24.2 aF/µm)
Spine over the gaps             21 gaps of 0.6 µm × 2 µm, area only               0.1     0.00
Run to the comparator           16 µm × 2 µm, 0.18 fF of area and 1.21 fF of      1.4     0.03
                                perimeter
Sampling switch and comparator  measured at tt, the total less the wiring         31.0    0.65
                                above
Total at tt                                                                       41.8    0.87
==============================  ================================================  ======  =====

The strips and the run are in cdac_half as the plain capacitors cstrap (9.5 fF, strips and
spine) and crun (1.4 fF), marked as estimates.

Measured in the DAC testbench
-----------------------------

The testbench clocks the comparator through the clock gate as in the converter, with the trim
at code zero, and switches each bit of the p half at a falling clock edge. The top-plate level
is read at the end of every reset phase. Each level is carried to the bit edge along its own
drift over the neighbouring period, because the open switch leaks into a plate near 0 V by up
to 0.1 mV a period at ff. The unit weight is the mean over all 511 units, and the plate total
in units is its inverse.

=============  ======================  ========  ==========
Corner         parasitic plus dummy    dummy     parasitic
=============  ======================  ========  ==========
tt             0.992                   0.119     0.873
ss_1v08_0c     0.921                   0.119     0.802
ff_1v32_70c    1.085                   0.119     0.966
=============  ======================  ========  ==========

The dummy in units is the ratio of the two cap_cmim instances. Their area terms follow the
capacitor corner together and their edge terms do not, so the ratio changes by less than
0.001 unit over the corners.

Corner spread
-------------

The units follow the ±10 % capacitor corner of the kit while the wiring estimates, being plain
capacitors, do not, and the comparator input depends on the device corner. The parasitic in
units therefore moves with the corner (0.802 to 0.966 unit, −8 % and +11 % about tt), and the
dummy can only centre it. It is sized for the middle of the ss and ff figures, not for tt, which
leaves 0.021 unit to the lower bound at ss and 0.015 unit to the upper bound at ff. The band of
1 ± 0.1 unit holds at every corner only while the parasitic moves by less than 0.2 unit from ss
to ff. A comparator input that grows by more than about 0.5 fF must be followed by a new dummy,
and by a larger unit if the spread grows.

With the drawn comparator
-------------------------

The figures above were measured with the comparator's schematic, before its layout existed. The
drawn core (layout/comparator.tcl) runs each input over every trim row, because every trim device
is split over both halves of the common centroid, and its extraction carries about 38 fF of wiring
on each input once coupling between signal nets is counted half on each net.
With that wiring lumped into the comparator's schematic, the DAC testbench reads 1.81 units at tt,
1.67 at ss_1v08_0c and 1.98 at ff_1v32_70c (sign-off run of signoff/katsar.toml on commit 05b1bf0),
so no dummy can bring the plate back to 512 units. The input trunks of the core, or the trim gate
area on the inputs, must shrink before the dummy is sized again. The array itself is not drawn yet,
so its strips and run stay estimates.

The compact core that replaced it cuts each input's wiring to 33 to 37 fF (extracted). With the
converter benches on that extraction, the DAC testbench reads 1.63 units at tt, 1.51 at ss_1v08_0c
and 1.79 at ff_1v32_70c (CI run on commit 28ee2f2), still beyond what a dummy can correct.
