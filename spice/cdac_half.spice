* Binary capacitor DAC, one half

.subckt cdac_half top b0 b1 b2 b3 b4 b5 b6 b7 b8 vref vss

* unit groups, every unit its own instance for its own mismatch draw
.subckt cdac_u1 top bottom
xunit top bottom cap_cmim w=5.6u l=5.6u $ 47.9 fF, about 1.4 times the top-plate parasitic so that a dummy can be placed
.ends cdac_u1
.subckt cdac_u2 top bottom
xlow top bottom cdac_u1
xhigh top bottom cdac_u1
.ends cdac_u2
.subckt cdac_u4 top bottom
xlow top bottom cdac_u2
xhigh top bottom cdac_u2
.ends cdac_u4
.subckt cdac_u8 top bottom
xlow top bottom cdac_u4
xhigh top bottom cdac_u4
.ends cdac_u8
.subckt cdac_u16 top bottom
xlow top bottom cdac_u8
xhigh top bottom cdac_u8
.ends cdac_u16
.subckt cdac_u32 top bottom
xlow top bottom cdac_u16
xhigh top bottom cdac_u16
.ends cdac_u32
.subckt cdac_u64 top bottom
xlow top bottom cdac_u32
xhigh top bottom cdac_u32
.ends cdac_u64
.subckt cdac_u128 top bottom
xlow top bottom cdac_u64
xhigh top bottom cdac_u64
.ends cdac_u128
.subckt cdac_u256 top bottom
xlow top bottom cdac_u128
xhigh top bottom cdac_u128
.ends cdac_u256

* bits
xbit0 top bottom0 cdac_u1
xbit1 top bottom1 cdac_u2
xbit2 top bottom2 cdac_u4
xbit3 top bottom3 cdac_u8
xbit4 top bottom4 cdac_u16
xbit5 top bottom5 cdac_u32
xbit6 top bottom6 cdac_u64
xbit7 top bottom7 cdac_u128
xbit8 top bottom8 cdac_u256

* bottom-plate drivers on vref
* A step settles only when every other bottom plate has been pulled back to its rail, so the
* upper drivers are sized for the tails they leave on the steps of the bits below them.
xdrive0_p bottom0 b0 vref vref sg13_lv_pmos w=0.15u l=0.13u $ minimum, 48 fF settles in a few ns
xdrive0_n bottom0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, 48 fF settles in a few ns
xdrive1_p bottom1 b1 vref vref sg13_lv_pmos w=0.15u l=0.13u $ minimum, 96 fF settles in a few ns
xdrive1_n bottom1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, 96 fF settles in a few ns
xdrive2_p bottom2 b2 vref vref sg13_lv_pmos w=0.15u l=0.13u $ minimum, 192 fF settles in a few ns
xdrive2_n bottom2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, 192 fF settles in a few ns
xdrive3_p bottom3 b3 vref vref sg13_lv_pmos w=0.15u l=0.13u $ minimum
xdrive3_n bottom3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xdrive4_p bottom4 b4 vref vref sg13_lv_pmos w=0.15u l=0.13u $ minimum
xdrive4_n bottom4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xdrive5_p bottom5 b5 vref vref sg13_lv_pmos w=0.15u l=0.13u $ minimum, bit 5 settles in 70 ns at ss
xdrive5_n bottom5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, bit 5 settles in 70 ns at ss
xdrive6_p bottom6 b6 vref vref sg13_lv_pmos w=0.6u l=0.13u $ holds 3.1 pF at vref while the upper bits switch
xdrive6_n bottom6 b6 vss vss sg13_lv_nmos w=0.36u l=0.13u $ holds 3.1 pF at vss once bit 6 is set
xdrive7_p bottom7 b7 vref vref sg13_lv_pmos w=0.96u l=0.13u $ bit 7 is the slowest step, scaled with the unit from the 20 fF array
xdrive7_n bottom7 b7 vss vss sg13_lv_nmos w=0.48u l=0.13u $ bit 7 is the slowest step, scaled with the unit from the 20 fF array
xdrive8_p bottom8 b8 vref vref sg13_lv_pmos w=1.44u l=0.13u $ keeps the tail of 12.3 pF inside the reset phase at ss
xdrive8_n bottom8 b8 vss vss sg13_lv_nmos w=0.72u l=0.13u $ keeps the tail of 12.3 pF inside the reset phase at ss

* dummy, one unit less the top-plate parasitic, bottom plate at vss
xdummy top vss cap_cmim w=1.9u l=1.9u $ 5.7 fF, 0.12 unit, centres the measured parasitic between ss and ff

* top-plate wiring, estimates
cstrap top vss 9.5f $ estimate: sides and ends of the column strips against the grounded ring, and the spine over the gaps
crun top vss 1.4f $ estimate: 16 um of 2 um TopMetal1 from the array edge to the comparator

.ends cdac_half
