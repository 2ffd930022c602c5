* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout sample vdd vss

* hold phase and its late copy
xhold_p hold sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the 14 fF kick capacitor in about 0.1 ns
xhold_n hold sample vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the 14 fF kick capacitor in about 0.1 ns
xlate_p sample_late hold vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak, sets the delay with xlate_load
xlate_n sample_late hold vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak, sets the delay with xlate_load
xlate_load sample_late vss cap_cmim w=2u l=2u $ 6 fF swamps the Miller charge of the weak inverter
xhold_late_p hold_late sample_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ restores the slow edge
xhold_late_n hold_late sample_late vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum width

* bootstrap capacitor
xboost boost_top boost_bottom cap_cmim w=5.2u l=5.2u $ 41 fF, the overdrive at a 1 V input sets tau into the array at ss
xdivider gate boost_bottom cap_cmim w=1.8u l=1.8u $ 5 fF damps the kick that reaches the gate through xrelease and xconnect

* charge the capacitor in hold
* xcharge_enable is off while sampling and turns on only after the gate has been released.
* Left to xcharge alone, vdd would top up the capacitor while the gate is still low, raise the
* boost at low inputs, and fight the release at turn-off.
xcharge_enable charge_mid sample_late vdd charge_mid sg13_lv_pmos w=0.3u l=0.13u $ refills 41 fF within the hold phase
xcharge boost_top gate charge_mid boost_top sg13_lv_pmos w=0.3u l=0.13u $ refills 41 fF within the hold phase

* pull the bottom plate down after the release
xbottom_late boost_bottom hold_late bottom_mid vss sg13_lv_nmos w=0.15u l=0.3u $ pulls down only after the gate has reached boost_bottom
xbottom bottom_mid hold vss vss sg13_lv_nmos w=0.15u l=0.3u $ cuts off at once when sampling starts
xbottom_load boost_bottom vss cap_cmim w=5u l=5u $ 38 fF takes up the gate charge at release and the kicks from hold

* steer the gate from the bottom plate's own level
* Both edges of hold are coupled onto on_gate, which rides on boost_bottom and forms a latch with
* the gate. The rising edge turns xconnect off and xrelease on whatever the input, so the release
* needs no device from the gate to vss, which would see vin plus the boost.
* Every NMOS with its body on boost_bottom shares the isolbox p-well of xmain.
xkick hold on_gate cap_cmim w=3u l=3u $ 14 fF, about four times the rest of on_gate
xconnect gate on_gate boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u $ charges the gate in well under 1 ns
xrelease gate on_gate boost_bottom boost_bottom sg13_lv_nmos w=0.3u l=0.13u $ pulls the gate to boost_bottom in about 0.2 ns
xon_keep on_gate gate boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=1u $ weak, so the kick outruns it
xoff_keep on_gate gate boost_top boost_top sg13_lv_pmos w=0.15u l=0.13u $ brings on_gate down with boost_top in hold

* clear the gate in hold
* Every edge of hold re-sets the gate latch, but at power-up it can start on. The cascode ties the
* gate to vss once hold_late has risen and the gate is already down at boost_bottom. Its source
* is held at vdd until then, so that it never sees more than vin plus the boost less vdd.
xclear_precharge clear hold vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ only holds a node against leakage
xclear_precharge_late clear hold_late vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ only holds a node against leakage
xclear_cascode gate vdd clear clear sg13_lv_nmos w=0.15u l=0.13u $ body on its source in an isolbox p-well, diodes not in the schematic
xclear_late clear hold_late clear_mid vss sg13_lv_nmos w=0.15u l=0.13u $ only holds the gate in hold
xclear clear_mid hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ cuts off at once when sampling starts

* bottom plate follows both sides of the switch
* Tied to vin alone, the bottom plate would let the gate rise a full boost above a top plate
* that starts the sample phase far below vin. Fed from both sides it stays near the lower one.
xinput vin gate boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=0.13u $ minimum, charges about 75 fF in a few ns
xinput_top vout gate boost_bottom boost_bottom sg13_lv_nmos w=0.15u l=0.13u $ minimum, as it leaks from the top plate in hold

* main switch
* The body is boost_bottom, in its own isolbox p-well (the isolbox diodes are not in this
* schematic). It sits at the input while sampling and at vss in hold. A body tied to vin would
* forward-bias the drain junction in hold, when the top plate falls below vin during conversion.
xmain vout gate vin boost_bottom sg13_lv_nmos w=1.2u l=0.13u $ minimum length leaks least in this kit, width set by tau into the 24.5 pF array at ss, no wider because of the hold droop at ff

* wire and well loads, estimates
cwire_top boost_top vss 2f $ estimate: n-wells of three PMOS and wiring
cwire_bottom boost_bottom vss 4f $ estimate: capacitor bottom plate, isolbox p-well and wiring
cwire_gate gate vss 1f $ estimate: wiring
cwire_on_gate on_gate vss 0.5f $ estimate: wiring

.ends bootstrap_switch
