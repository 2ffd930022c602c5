* Comparator wire loads for the converter benches
* Written by tools/wire_loads.py from the capacitance-only extraction of the drawn core
* (layout/comparator.tcl at fb0b92f). Nets that should match (inp and inn, each trim drain
* and its balance node) take the mean of the pair, so that the estimate adds no offset of its own.
cwinp inp vss 38.2f               $ input trunks over every trim row
cwinn inn vss 38.2f
cwtail tail vss 56.0f             $ tail strap to the pair, trims and cross-coupled pair
cwintp intp vss 12.8f             $ integration nodes to the switches and the latch
cwintn intn vss 12.8f
cwlatchp latchp vss 4.9f          $ latch nodes
cwlatchn latchn vss 4.9f
cwlatchpb latchpb vss 5.1f        $ sense inverter outputs
cwlatchnb latchnb vss 5.1f
cwoutp outp vss 4.0f              $ output latch and the run to the pins
cwoutn outn vss 4.0f
cwreset reset vss 25.9f           $ clock inverter output to the tail and reset switches

* trim drain and balance nodes, each pair padded to equal wiring in the layout
cwcoarsep0 coarsep0 vss 11.3f     $ coarse trim drains
cwloadcp0 loadcp0 vss 11.3f
cwcoarsep1 coarsep1 vss 12.4f
cwloadcp1 loadcp1 vss 12.4f
cwcoarsep2 coarsep2 vss 13.4f
cwloadcp2 loadcp2 vss 13.4f
cwcoarsep3 coarsep3 vss 15.9f
cwloadcp3 loadcp3 vss 15.9f
cwcoarsep4 coarsep4 vss 18.3f
cwloadcp4 loadcp4 vss 18.3f
cwcoarsep5 coarsep5 vss 19.5f
cwloadcp5 loadcp5 vss 19.5f
cwcoarsep6 coarsep6 vss 13.1f
cwloadcp6 loadcp6 vss 13.1f
cwcoarsen0 coarsen0 vss 11.1f
cwloadcn0 loadcn0 vss 11.1f
cwcoarsen1 coarsen1 vss 13.9f
cwloadcn1 loadcn1 vss 13.9f
cwcoarsen2 coarsen2 vss 13.7f
cwloadcn2 loadcn2 vss 13.7f
cwcoarsen3 coarsen3 vss 21.3f
cwloadcn3 loadcn3 vss 21.3f
cwcoarsen4 coarsen4 vss 12.2f
cwloadcn4 loadcn4 vss 12.2f
cwcoarsen5 coarsen5 vss 12.4f
cwloadcn5 loadcn5 vss 12.4f
cwcoarsen6 coarsen6 vss 17.1f
cwloadcn6 loadcn6 vss 17.1f
cwfinep0 finep0 vss 8.1f          $ fine trim drains
cwloadfp0 loadfp0 vss 8.1f
cwfinep1 finep1 vss 14.4f
cwloadfp1 loadfp1 vss 14.4f
cwfinep2 finep2 vss 20.0f
cwloadfp2 loadfp2 vss 20.0f
cwfinen0 finen0 vss 6.4f
cwloadfn0 loadfn0 vss 6.4f
cwfinen1 finen1 vss 17.4f
cwloadfn1 loadfn1 vss 17.4f
cwfinen2 finen2 vss 23.6f
cwloadfn2 loadfn2 vss 23.6f
