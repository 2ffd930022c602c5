* Comparator wire loads for the converter benches
* Written by tools/wire_loads.py from the capacitance-only extraction of the drawn core
* (layout/comparator.tcl at fb0b92f). Nets that should match (inp and inn, each trim drain
* and its balance node) take the mean of the pair, so that the estimate adds no offset of its own.
cwinp inp vss 48.6f               $ input trunks over every trim row
cwinn inn vss 48.6f
cwtail tail vss 76.4f             $ tail strap to the pair, trims and cross-coupled pair
cwintp intp vss 20.8f             $ integration nodes to the switches and the latch
cwintn intn vss 20.8f
cwlatchp latchp vss 6.1f          $ latch nodes
cwlatchn latchn vss 6.1f
cwlatchpb latchpb vss 6.5f        $ sense inverter outputs
cwlatchnb latchnb vss 6.5f
cwoutp outp vss 5.5f              $ output latch and the run to the pins
cwoutn outn vss 5.5f
cwreset reset vss 28.4f           $ clock inverter output to the tail and reset switches

* trim drain and balance nodes, each pair padded to equal wiring in the layout
cwcoarsep0 coarsep0 vss 21.0f     $ coarse trim drains
cwloadcp0 loadcp0 vss 21.0f
cwcoarsep1 coarsep1 vss 22.9f
cwloadcp1 loadcp1 vss 22.9f
cwcoarsep2 coarsep2 vss 24.8f
cwloadcp2 loadcp2 vss 24.8f
cwcoarsep3 coarsep3 vss 29.9f
cwloadcp3 loadcp3 vss 29.9f
cwcoarsep4 coarsep4 vss 29.5f
cwloadcp4 loadcp4 vss 29.5f
cwcoarsep5 coarsep5 vss 32.0f
cwloadcp5 loadcp5 vss 32.0f
cwcoarsep6 coarsep6 vss 22.1f
cwloadcp6 loadcp6 vss 22.1f
cwcoarsen0 coarsen0 vss 20.1f
cwloadcn0 loadcn0 vss 20.1f
cwcoarsen1 coarsen1 vss 26.1f
cwloadcn1 loadcn1 vss 26.1f
cwcoarsen2 coarsen2 vss 24.6f
cwloadcn2 loadcn2 vss 24.6f
cwcoarsen3 coarsen3 vss 32.0f
cwloadcn3 loadcn3 vss 32.0f
cwcoarsen4 coarsen4 vss 22.5f
cwloadcn4 loadcn4 vss 22.5f
cwcoarsen5 coarsen5 vss 22.9f
cwloadcn5 loadcn5 vss 22.9f
cwcoarsen6 coarsen6 vss 26.7f
cwloadcn6 loadcn6 vss 26.7f
cwfinep0 finep0 vss 10.9f         $ fine trim drains
cwloadfp0 loadfp0 vss 10.9f
cwfinep1 finep1 vss 26.9f
cwloadfp1 loadfp1 vss 26.9f
cwfinep2 finep2 vss 34.5f
cwloadfp2 loadfp2 vss 34.5f
cwfinen0 finen0 vss 11.2f
cwloadfn0 loadfn0 vss 11.2f
cwfinen1 finen1 vss 25.1f
cwloadfn1 loadfn1 vss 25.1f
cwfinen2 finen2 vss 33.2f
cwloadfn2 loadfn2 vss 33.2f
