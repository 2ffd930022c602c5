* StrongARM comparator with offset trim

.subckt comparator inp inn clk outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6
+ fp0 fp1 fp2 fn0 fn1 fn2 vdd vss

* clock inverter, high while resetting
xclkp reset clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ small load on the clock cell, still drives the tail and four reset gates
xclkn reset clk vss vss sg13_lv_nmos w=0.3u l=0.13u   $ half the pull-up strength is enough on the release edge

* current-limited tail
xtail tail reset vdd vdd sg13_lv_pmos w=1.1u l=2u    $ long channel limits the current, sized for the decision time at ss

* Input pair and trim devices have their bulk at vdd. With the bulk on the
* tail the pair entered triode at 0 V common mode before the latch fired, and
* decisions on inputs under 1 mV came out wrong at ff.
xinp intp inp tail vdd sg13_lv_pmos w=6u l=0.35u    $ 0.35 um tracks the trim devices over the corners, 2.1 um2 for matching
xinn intn inn tail vdd sg13_lv_pmos w=6u l=0.35u    $ same as xinp

* regenerative latch
xcrossp latchp latchn intp tail sg13_lv_pmos w=1u l=0.26u   $ four times the minimum area: at 0 V common mode a third of its threshold error reaches the input
xcrossn latchn latchp intn tail sg13_lv_pmos w=1u l=0.26u   $ same as xcrossp
xholdp latchp latchn vss vss sg13_lv_nmos w=0.3u l=0.13u      $ pulls the losing side down once the winner passes Vtn
xholdn latchn latchp vss vss sg13_lv_nmos w=0.3u l=0.13u      $ same as xholdp

* reset switches
xresip intp reset vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum is ample for the 312 ns reset phase
xresin intn reset vss vss sg13_lv_nmos w=0.15u l=0.13u   $ same as xresip
xreslp latchp reset vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum, keeps the latch node light
xresln latchn reset vss vss sg13_lv_nmos w=0.15u l=0.13u   $ same as xreslp

* latch node inverters
xsensepp latchpb latchp vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ small load on the latch node
xsensepn latchpb latchp vss vss sg13_lv_nmos w=0.15u l=0.13u  $ weak pull-down raises the switching threshold
xsensenp latchnb latchn vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ same as xsensepp
xsensenn latchnb latchn vss vss sg13_lv_nmos w=0.15u l=0.13u  $ same as xsensepn

* output set-reset latch, outp = nand(latchnb, outn)
xoutpp1 outp latchnb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ drives one kit buffer input
xoutpp2 outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ same as xoutpp1
xoutpn1 outp latchnb stackp vss sg13_lv_nmos w=0.3u l=0.13u  $ stacked pull-down sized as the pull-ups
xoutpn2 stackp outn vss vss sg13_lv_nmos w=0.3u l=0.13u      $ same as xoutpn1
xoutnp1 outn latchpb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ same as xoutpp1
xoutnp2 outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u        $ same as xoutpp1
xoutnn1 outn latchpb stackn vss sg13_lv_nmos w=0.3u l=0.13u  $ same as xoutpn1
xoutnn2 stackn outp vss vss sg13_lv_nmos w=0.3u l=0.13u      $ same as xoutpn1

* Each trim device is enabled by an NMOS switch on its drain side. When a
* switch closes, its channel and the trim drain load that side's integration
* node, and in a StrongARM this extra load alone moves the trip point by more
* than a fine step, against the trim. A matching switch and drain load on the
* other side's integration node, closed by the same enable, cancels it.

* coarse trim beside inp, each next device wider because the trim is
* compressive; the middle codes sit a few percent below equal steps, where the
* fine span at ff_1v32_70c covered them with the least margin
xcp0 coarsep0 inp tail vdd sg13_lv_pmos w=0.66u l=0.35u   $ pair length, so the step follows the pair over the corners
xcp1 coarsep1 inp tail vdd sg13_lv_pmos w=0.74u l=0.35u   $ each next device is wider because the trim is compressive
xcp2 coarsep2 inp tail vdd sg13_lv_pmos w=0.86u l=0.35u   $ see xcp1
xcp3 coarsep3 inp tail vdd sg13_lv_pmos w=0.975u l=0.35u   $ see xcp1
xcp4 coarsep4 inp tail vdd sg13_lv_pmos w=1.11u l=0.35u   $ see xcp1
xcp5 coarsep5 inp tail vdd sg13_lv_pmos w=1.285u l=0.35u   $ see xcp1
xcp6 coarsep6 inp tail vdd sg13_lv_pmos w=1.49u l=0.35u   $ see xcp1
xscp0 intp cp0 coarsep0 vss sg13_lv_nmos w=0.45u l=0.13u   $ about 0.7 of the trim width: a minimum switch filtered the step at ss
xscp1 intp cp1 coarsep1 vss sg13_lv_nmos w=0.55u l=0.13u   $ see xscp0
xscp2 intp cp2 coarsep2 vss sg13_lv_nmos w=0.65u l=0.13u   $ see xscp0
xscp3 intp cp3 coarsep3 vss sg13_lv_nmos w=0.75u l=0.13u   $ see xscp0
xscp4 intp cp4 coarsep4 vss sg13_lv_nmos w=0.85u l=0.13u   $ see xscp0
xscp5 intp cp5 coarsep5 vss sg13_lv_nmos w=0.95u l=0.13u   $ see xscp0
xscp6 intp cp6 coarsep6 vss sg13_lv_nmos w=1.05u l=0.13u   $ see xscp0

* coarse trim beside inn
xcn0 coarsen0 inn tail vdd sg13_lv_pmos w=0.66u l=0.35u   $ mirror of xcp0
xcn1 coarsen1 inn tail vdd sg13_lv_pmos w=0.74u l=0.35u   $ mirror of xcp1
xcn2 coarsen2 inn tail vdd sg13_lv_pmos w=0.86u l=0.35u   $ mirror of xcp2
xcn3 coarsen3 inn tail vdd sg13_lv_pmos w=0.975u l=0.35u   $ mirror of xcp3
xcn4 coarsen4 inn tail vdd sg13_lv_pmos w=1.11u l=0.35u   $ mirror of xcp4
xcn5 coarsen5 inn tail vdd sg13_lv_pmos w=1.285u l=0.35u   $ mirror of xcp5
xcn6 coarsen6 inn tail vdd sg13_lv_pmos w=1.49u l=0.35u   $ mirror of xcp6
xscn0 intn cn0 coarsen0 vss sg13_lv_nmos w=0.45u l=0.13u   $ see xscp0
xscn1 intn cn1 coarsen1 vss sg13_lv_nmos w=0.55u l=0.13u   $ see xscp0
xscn2 intn cn2 coarsen2 vss sg13_lv_nmos w=0.65u l=0.13u   $ see xscp0
xscn3 intn cn3 coarsen3 vss sg13_lv_nmos w=0.75u l=0.13u   $ see xscp0
xscn4 intn cn4 coarsen4 vss sg13_lv_nmos w=0.85u l=0.13u   $ see xscp0
xscn5 intn cn5 coarsen5 vss sg13_lv_nmos w=0.95u l=0.13u   $ see xscp0
xscn6 intn cn6 coarsen6 vss sg13_lv_nmos w=1.05u l=0.13u   $ see xscp0

* coarse load balance, switch on the opposite node and a drain copy held off
xbcp0 intn cp0 loadcp0 vss sg13_lv_nmos w=0.45u l=0.13u   $ copy of xscp0
xbcp1 intn cp1 loadcp1 vss sg13_lv_nmos w=0.55u l=0.13u   $ copy of xscp1
xbcp2 intn cp2 loadcp2 vss sg13_lv_nmos w=0.65u l=0.13u   $ copy of xscp2
xbcp3 intn cp3 loadcp3 vss sg13_lv_nmos w=0.75u l=0.13u   $ copy of xscp3
xbcp4 intn cp4 loadcp4 vss sg13_lv_nmos w=0.85u l=0.13u   $ copy of xscp4
xbcp5 intn cp5 loadcp5 vss sg13_lv_nmos w=0.95u l=0.13u   $ copy of xscp5
xbcp6 intn cp6 loadcp6 vss sg13_lv_nmos w=1.05u l=0.13u   $ copy of xscp6
xlcp0 loadcp0 vdd vdd vdd sg13_lv_pmos w=0.66u l=0.35u    $ drain copy of xcp0, gate and source at vdd so it carries no current
xlcp1 loadcp1 vdd vdd vdd sg13_lv_pmos w=0.74u l=0.35u    $ drain copy of xcp1
xlcp2 loadcp2 vdd vdd vdd sg13_lv_pmos w=0.86u l=0.35u    $ drain copy of xcp2
xlcp3 loadcp3 vdd vdd vdd sg13_lv_pmos w=0.975u l=0.35u    $ drain copy of xcp3
xlcp4 loadcp4 vdd vdd vdd sg13_lv_pmos w=1.11u l=0.35u    $ drain copy of xcp4
xlcp5 loadcp5 vdd vdd vdd sg13_lv_pmos w=1.285u l=0.35u    $ drain copy of xcp5
xlcp6 loadcp6 vdd vdd vdd sg13_lv_pmos w=1.49u l=0.35u    $ drain copy of xcp6
xbcn0 intp cn0 loadcn0 vss sg13_lv_nmos w=0.45u l=0.13u   $ copy of xscn0
xbcn1 intp cn1 loadcn1 vss sg13_lv_nmos w=0.55u l=0.13u   $ copy of xscn1
xbcn2 intp cn2 loadcn2 vss sg13_lv_nmos w=0.65u l=0.13u   $ copy of xscn2
xbcn3 intp cn3 loadcn3 vss sg13_lv_nmos w=0.75u l=0.13u   $ copy of xscn3
xbcn4 intp cn4 loadcn4 vss sg13_lv_nmos w=0.85u l=0.13u   $ copy of xscn4
xbcn5 intp cn5 loadcn5 vss sg13_lv_nmos w=0.95u l=0.13u   $ copy of xscn5
xbcn6 intp cn6 loadcn6 vss sg13_lv_nmos w=1.05u l=0.13u   $ copy of xscn6
xlcn0 loadcn0 vdd vdd vdd sg13_lv_pmos w=0.66u l=0.35u    $ drain copy of xcn0
xlcn1 loadcn1 vdd vdd vdd sg13_lv_pmos w=0.74u l=0.35u    $ drain copy of xcn1
xlcn2 loadcn2 vdd vdd vdd sg13_lv_pmos w=0.86u l=0.35u    $ drain copy of xcn2
xlcn3 loadcn3 vdd vdd vdd sg13_lv_pmos w=0.975u l=0.35u    $ drain copy of xcn3
xlcn4 loadcn4 vdd vdd vdd sg13_lv_pmos w=1.11u l=0.35u    $ drain copy of xcn4
xlcn5 loadcn5 vdd vdd vdd sg13_lv_pmos w=1.285u l=0.35u    $ drain copy of xcn5
xlcn6 loadcn6 vdd vdd vdd sg13_lv_pmos w=1.49u l=0.35u    $ drain copy of xcn6

* Fine units are separate instances because m would give them one mismatch
* draw. At 0.3 um wide they stay clear of the narrow-width effect, and 3 um of
* length sets the step. Their switches are as wide as the units they enable,
* because a narrower switch, with the large channel charge of these units
* behind it, filtered the groups of two and four units more than the single one.

* fine trim beside inp, weights 1, 2 and 4
xfp0a finep0 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ 0.3 um clears the narrow-width effect, length sets the step
xfp1a finep1 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfp1b finep1 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfp2a finep2 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfp2b finep2 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfp2c finep2 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfp2d finep2 inp tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xsfp0 intp fp0 finep0 vss sg13_lv_nmos w=0.3u l=0.13u   $ as wide as the units it enables
xsfp1 intp fp1 finep1 vss sg13_lv_nmos w=0.6u l=0.13u   $ see xsfp0
xsfp2 intp fp2 finep2 vss sg13_lv_nmos w=1.2u l=0.13u   $ see xsfp0

* fine trim beside inn
xfn0a finen0 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ mirror of xfp0a
xfn1a finen1 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfn1b finen1 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfn2a finen2 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfn2b finen2 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfn2c finen2 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xfn2d finen2 inn tail vdd sg13_lv_pmos w=0.3u l=3u   $ unit
xsfn0 intn fn0 finen0 vss sg13_lv_nmos w=0.3u l=0.13u   $ see xsfp0
xsfn1 intn fn1 finen1 vss sg13_lv_nmos w=0.6u l=0.13u   $ see xsfp0
xsfn2 intn fn2 finen2 vss sg13_lv_nmos w=1.2u l=0.13u   $ see xsfp0

* Once the integration node nears the tail, an enabled 3 um unit in triode
* hands part of its channel capacitance to that node, which outweighed its
* current and reversed the fine step (fine +1 read -2.6 mV at tt). The balance
* on the other node is a gate capacitor per unit, with its gate on that side's
* input, so that it inverts at the node voltage where the unit leaves
* saturation, at every common mode. Its length sets how much of the step is
* left, mostly at ff_1v32_70c: 1.5 um gave 0.5 mV fine steps there, 2.25 um
* gave 1.4 mV, and 1.85 um gives 0.7 to 1.1 mV at the three corners.

* fine load balance
xbfp0 intn fp0 loadfp0 vss sg13_lv_nmos w=0.3u l=0.13u   $ copy of xsfp0
xbfp1 intn fp1 loadfp1 vss sg13_lv_nmos w=0.6u l=0.13u   $ copy of xsfp1
xbfp2 intn fp2 loadfp2 vss sg13_lv_nmos w=1.2u l=0.13u   $ copy of xsfp2
xlfp0a loadfp0 inn loadfp0 vdd sg13_lv_pmos w=0.3u l=1.85u   $ source and drain on the node, length sets the fine step at ff
xlfp1a loadfp1 inn loadfp1 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfp1b loadfp1 inn loadfp1 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfp2a loadfp2 inn loadfp2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfp2b loadfp2 inn loadfp2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfp2c loadfp2 inn loadfp2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfp2d loadfp2 inn loadfp2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xbfn0 intp fn0 loadfn0 vss sg13_lv_nmos w=0.3u l=0.13u   $ copy of xsfn0
xbfn1 intp fn1 loadfn1 vss sg13_lv_nmos w=0.6u l=0.13u   $ copy of xsfn1
xbfn2 intp fn2 loadfn2 vss sg13_lv_nmos w=1.2u l=0.13u   $ copy of xsfn2
xlfn0a loadfn0 inp loadfn0 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfn1a loadfn1 inp loadfn1 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfn1b loadfn1 inp loadfn1 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfn2a loadfn2 inp loadfn2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfn2b loadfn2 inp loadfn2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfn2c loadfn2 inp loadfn2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a
xlfn2d loadfn2 inp loadfn2 vdd sg13_lv_pmos w=0.3u l=1.85u   $ see xlfp0a

.ends comparator
