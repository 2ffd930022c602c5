* katsar analog top
.subckt katsar vinp vinn vref vdd vss clk_sample clk_conv sample_en track comp_en
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0 dec

* sample phase and comparator clock
xgate clk_sample clk_conv sample_en track comp_en sample comp_clk vdd vss clock_gate

* sampling switches
xswp vinp topp sample vdd vss bootstrap_switch
xswn vinn topn sample vdd vss bootstrap_switch

* logic to analog boundary: DAC bits
xbdp8 bp8 dp8 vdd vss sg13g2_buf_1
xbdp7 bp7 dp7 vdd vss sg13g2_buf_1
xbdp6 bp6 dp6 vdd vss sg13g2_buf_1
xbdp5 bp5 dp5 vdd vss sg13g2_buf_1
xbdp4 bp4 dp4 vdd vss sg13g2_buf_1
xbdp3 bp3 dp3 vdd vss sg13g2_buf_1
xbdp2 bp2 dp2 vdd vss sg13g2_buf_1
xbdp1 bp1 dp1 vdd vss sg13g2_buf_1
xbdp0 bp0 dp0 vdd vss sg13g2_buf_1
xbdn8 bn8 dn8 vdd vss sg13g2_buf_1
xbdn7 bn7 dn7 vdd vss sg13g2_buf_1
xbdn6 bn6 dn6 vdd vss sg13g2_buf_1
xbdn5 bn5 dn5 vdd vss sg13g2_buf_1
xbdn4 bn4 dn4 vdd vss sg13g2_buf_1
xbdn3 bn3 dn3 vdd vss sg13g2_buf_1
xbdn2 bn2 dn2 vdd vss sg13g2_buf_1
xbdn1 bn1 dn1 vdd vss sg13g2_buf_1
xbdn0 bn0 dn0 vdd vss sg13g2_buf_1

* logic to analog boundary: trim enables
xbcp6 tcp6 cp6 vdd vss sg13g2_buf_1
xbcp5 tcp5 cp5 vdd vss sg13g2_buf_1
xbcp4 tcp4 cp4 vdd vss sg13g2_buf_1
xbcp3 tcp3 cp3 vdd vss sg13g2_buf_1
xbcp2 tcp2 cp2 vdd vss sg13g2_buf_1
xbcp1 tcp1 cp1 vdd vss sg13g2_buf_1
xbcp0 tcp0 cp0 vdd vss sg13g2_buf_1
xbcn6 tcn6 cn6 vdd vss sg13g2_buf_1
xbcn5 tcn5 cn5 vdd vss sg13g2_buf_1
xbcn4 tcn4 cn4 vdd vss sg13g2_buf_1
xbcn3 tcn3 cn3 vdd vss sg13g2_buf_1
xbcn2 tcn2 cn2 vdd vss sg13g2_buf_1
xbcn1 tcn1 cn1 vdd vss sg13g2_buf_1
xbcn0 tcn0 cn0 vdd vss sg13g2_buf_1
xbfp2 tfp2 fp2 vdd vss sg13g2_buf_1
xbfp1 tfp1 fp1 vdd vss sg13g2_buf_1
xbfp0 tfp0 fp0 vdd vss sg13g2_buf_1
xbfn2 tfn2 fn2 vdd vss sg13g2_buf_1
xbfn1 tfn1 fn1 vdd vss sg13g2_buf_1
xbfn0 tfn0 fn0 vdd vss sg13g2_buf_1

* capacitive DAC halves
xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vref vss cdac_half
xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vref vss cdac_half

* comparator and trim array
xcmp topp topn comp_clk outp outn tcp0 tcp1 tcp2 tcp3 tcp4 tcp5 tcp6
+ tcn0 tcn1 tcn2 tcn3 tcn4 tcn5 tcn6 tfp0 tfp1 tfp2 tfn0 tfn1 tfn2 vdd vss comparator

* decision to the logic
xbdec dec outp vdd vss sg13g2_buf_1
xbdum decb outn vdd vss sg13g2_buf_1

* estimated wire loads: clock and decision runs across the core, 30 um of Metal2 each
cw_comp_clk comp_clk vss 6f
cw_sample sample vss 8f
cw_dec dec vss 5f
.ends katsar
