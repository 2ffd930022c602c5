* Comparator wire loads for the converter benches
* Lumped to ground from the capacitance-only extraction of the drawn core (layout/comparator.tcl
* at 77100f9, signoff extract), each pair set to the mean of its two nets so that the estimate adds
* no offset of its own. The trim drain and balance nodes are left out: their extracted wiring is
* unequal in that layout, and the rebalanced layout is what the converter is meant to see.
cwinp inp vss 41f          $ input trunks over every trim row
cwinn inn vss 41f
cwtail tail vss 38f        $ tail strap to the pair, trims and cross-coupled pair
cwintp intp vss 20f        $ integration nodes to the switches and the latch
cwintn intn vss 20f
cwlatchp latchp vss 6f     $ latch nodes
cwlatchn latchn vss 6f
cwlatchpb latchpb vss 6.5f $ sense inverter outputs
cwlatchnb latchnb vss 6.5f
cwoutp outp vss 5.5f       $ output latch and the run to the pins
cwoutn outn vss 5.5f
cwreset reset vss 27f      $ clock inverter output to the tail and reset switches
