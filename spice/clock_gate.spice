* Sample and comparator clock gate

.subckt clock_gate clk_sample clk_conv sample_en track comp_en sample comp_clk vdd vss

* comparator clock, clk_conv on the input next to the output
xcompare comp_clk clk_conv comp_en vdd vss sg13g2_and2_2 $ drive 2 for the comparator clock load

* sample phase from the sample clock or from the low half of clk_conv
xtracking tracking clk_conv track vdd vss sg13g2_nor2b_1 $ one load, the a21o input
xsample sample clk_sample sample_en tracking vdd vss sg13g2_a21o_1 $ two switch inputs of about 2 fF each

* wire loads, estimates
cwire_tracking tracking vss 0.5f $ estimate: short local wire
cwire_sample sample vss 3f $ estimate: run to both sampling switches
cwire_comp_clk comp_clk vss 2f $ estimate: run to the comparator

.ends clock_gate
