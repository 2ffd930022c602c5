Top-plate parasitic estimate
============================

Each DAC half carries 511 unit capacitors of 20.0 fF (cap_cmim, 3.6 µm square) on one top
plate. Any capacitance on that plate which the bottom-plate drivers do not switch adds to the
divisor of every bit weight, so full scale shrinks by the parasitic in units over 512. The design
review (R2) asks for a dummy capacitor of one unit less this parasitic, so that the plate totals
512 units. This page gives the estimate, counted from a floor plan sketch, until the drawn
array can be extracted.

Floor plan
----------

The sketch places the units on a 4.2 µm pitch (3.6 µm plate and 0.6 µm gap) in 22 columns of
24 rows, 92.4 µm by 100.8 µm. The 528 sites hold the 511 units and 17 dummies with grounded
plates, and a ring of grounded edge dummies one site wide surrounds them. A TopMetal1 strip runs
over each column and a spine joins the strips on the side that faces the comparator. The
comparator sits beside the spine and is reached by 60 µm of Metal4, 0.5 µm wide.

Inside the array the strap lies over its own top plates and over the unit bottom plates. The
bottom-plate part moves with the bits and repeats for every unit, so it shows up as a slightly
larger measured unit and not as parasitic. Only the outer edge of the strap faces fixed nodes
(substrate and the grounded edge dummies), and that edge is what is counted.

Contributions
-------------

Wire values are those of the Magic extraction rules of the IHP SG13G2 PDK (TopMetal1 and Metal4
sections): 5.65 and 8.95 aF/µm² of area, 37.4 and 29.1 aF/µm of perimeter to substrate.

==================================  ===========================================  =========  =====
Part                                Counted as                                   fF         units
==================================  ===========================================  =========  =====
Comparator input with trim gates    current estimate of the comparator design,   14.0       0.70
                                    12 to 16 fF per side
TopMetal1 strap                     386 µm of array edge at 37.4 aF/µm           14.4       0.72
Run to the comparator               60 µm × 0.5 µm of Metal4, 0.27 fF of area    3.7        0.19
                                    and 3.49 fF of perimeter
Sampling switch, open               drain junctions and overlaps of xmain and    0.5        0.02
                                    xinput_top, from the device models
Total                                                                            32.6       1.63
==================================  ===========================================  =========  =====

The strap and the run are in cdac_half as the plain capacitors cstrap and crun, marked as
estimates. The comparator input is a 14 fF capacitor in the DAC testbench until the comparator
exists, and the switch contributes through the bootstrap_switch instance in that testbench.

Measured in the DAC testbench
-----------------------------

The testbench switches each bit and reads the top-plate step against vref. The unit weight is
the mean over all 511 units, and the plate total in units is its inverse.

=============  ===========  ===============
Corner         total_units  parasitic_units
=============  ===========  ===============
tt             512.63       1.63
ss_1v08_0c     512.49       1.49
ff_1v32_70c    512.82       1.82
=============  ===========  ===============

Dummy capacitor
---------------

One unit less the parasitic is −0.63 units, so no dummy can be built and none is placed. The
plate then totals 512.63 units at tt instead of 512, and the budget of 1 ± 0.1 units for
parasitic plus dummy is not met. Full scale shrinks by 0.63 units, which moves the end codes by
about 0.6 LSB.

The estimate also moves with the corner. The units follow the ±10 % capacitor corner of the kit
while the wire estimates, being plain capacitors, do not, so the parasitic spans 1.49 to 1.82
units. An exact dummy at tt would still leave about ±0.17 units at the corners.

The extracted figure replaces this estimate once the array and the comparator are drawn.
