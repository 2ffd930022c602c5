* Comparator wire loads for the converter benches
* Written by tools/wire_loads.py from the capacitance-only extraction of the drawn core
* (layout/comparator.tcl at c814797). Nets that should match (inp and inn, each trim drain
* and its balance node) take the mean of the pair, so that the estimate adds no offset of its own.
cwinp inp vss 29.5f               $ metal5 input trunks over the trim gates
cwinn inn vss 29.5f
cwtail tail vss 39.8f             $ tail bus of every row
cwintp intp vss 15.9f             $ integration nodes to the switches and the latch
cwintn intn vss 15.9f
cwlatchp latchp vss 5.3f          $ latch nodes
cwlatchn latchn vss 5.3f
cwlatchpb latchpb vss 4.1f        $ sense inverter outputs
cwlatchnb latchnb vss 4.1f
cwoutp outp vss 7.9f              $ output latch and the run to the pins
cwoutn outn vss 7.9f
cwreset reset vss 16.2f           $ clock inverter output to the tail and reset switches

* trim drain and balance nodes, each pair padded to equal wiring in the layout
cwcoarsep0 coarsep0 vss 2.6f      $ coarse trim drains
cwloadcp0 loadcp0 vss 2.6f
cwcoarsep1 coarsep1 vss 2.5f
cwloadcp1 loadcp1 vss 2.5f
cwcoarsep2 coarsep2 vss 2.5f
cwloadcp2 loadcp2 vss 2.5f
cwcoarsep3 coarsep3 vss 2.6f
cwloadcp3 loadcp3 vss 2.6f
cwcoarsep4 coarsep4 vss 2.7f
cwloadcp4 loadcp4 vss 2.7f
cwcoarsep5 coarsep5 vss 2.7f
cwloadcp5 loadcp5 vss 2.7f
cwcoarsep6 coarsep6 vss 2.8f
cwloadcp6 loadcp6 vss 2.8f
cwcoarsen0 coarsen0 vss 4.4f
cwloadcn0 loadcn0 vss 4.4f
cwcoarsen1 coarsen1 vss 4.5f
cwloadcn1 loadcn1 vss 4.5f
cwcoarsen2 coarsen2 vss 4.5f
cwloadcn2 loadcn2 vss 4.5f
cwcoarsen3 coarsen3 vss 4.6f
cwloadcn3 loadcn3 vss 4.6f
cwcoarsen4 coarsen4 vss 4.7f
cwloadcn4 loadcn4 vss 4.7f
cwcoarsen5 coarsen5 vss 4.7f
cwloadcn5 loadcn5 vss 4.7f
cwcoarsen6 coarsen6 vss 4.8f
cwloadcn6 loadcn6 vss 4.8f
cwfinep0 finep0 vss 1.4f          $ fine trim drains
cwloadfp0 loadfp0 vss 1.4f
cwfinep1 finep1 vss 5.0f
cwloadfp1 loadfp1 vss 5.0f
cwfinep2 finep2 vss 5.8f
cwloadfp2 loadfp2 vss 5.8f
cwfinen0 finen0 vss 3.9f
cwloadfn0 loadfn0 vss 3.9f
cwfinen1 finen1 vss 5.0f
cwloadfn1 loadfn1 vss 5.0f
cwfinen2 finen2 vss 5.8f
cwloadfn2 loadfn2 vss 5.8f
