katsar agree bench: comparator and controller on planted offsets

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* 1.6 MHz conversion clock; the sample clock stays low, so the controller never converts
vclk clk_conv_src 0 pulse(0 {vdd} 312.5n 200p 200p 312.3n 625n)
rclk clk_conv_src clk_conv 50
vsmp clk_sample 0 0

* reset and check from the bench loop, through its pin drivers
abpin [b_rst_n b_check] [rst_n_src check_src] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=500p t_fall=500p
rrst rst_n_src rst_n 1k
rchk check_src check 1k

* differential input at the final-bit common mode: bench DAC of 18 bits, 10 uV a step, offset binary
abvd [b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10 b_vd9 b_vd8 b_vd7 b_vd6
+ b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] [a_vd17 a_vd16 a_vd15 a_vd14 a_vd13 a_vd12 a_vd11
+ a_vd10 a_vd9 a_vd8 a_vd7 a_vd6 a_vd5 a_vd4 a_vd3 a_vd2 a_vd1 a_vd0] unit_bit
.model unit_bit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bvd vd 0 v = 10u*(131072*v(a_vd17) + 65536*v(a_vd16) + 32768*v(a_vd15) + 16384*v(a_vd14)
+ + 8192*v(a_vd13) + 4096*v(a_vd12) + 2048*v(a_vd11) + 1024*v(a_vd10) + 512*v(a_vd9) + 256*v(a_vd8)
+ + 128*v(a_vd7) + 64*v(a_vd6) + 32*v(a_vd5) + 16*v(a_vd4) + 8*v(a_vd3) + 4*v(a_vd2) + 2*v(a_vd1)
+ + v(a_vd0) - 131072)
bsp vinp_src 0 v = 0.5*v(vd)
bsn vinn_src 0 v = -0.5*v(vd)

* source resistance into a 10 pF top plate on each side
rsp vinp_src vinp 1k
rsn vinn_src vinn 1k
ctopp vinp vss 10p
ctopn vinn vss 10p

* controller and bench loop
abin [dec clk_conv clk_sample rst_n check] [d_dec d_clk_conv d_clk_sample d_rst_n d_check] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
actl [d_dec d_check d_rst_n d_clk_sample d_clk_conv]
+ [d_sample_en d_track d_comp_en
+ d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_cp6 d_cp5 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_cn6 d_cn5 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0
+ d_fp2 d_fp1 d_fp0 d_fn2 d_fn1 d_fn0
+ d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_valid d_cal_done d_cal_sat d_check_sign d_check_valid
+ b_finished b_rst_n b_check b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10
+ b_vd9 b_vd8 b_vd7 b_vd6 b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] controller
.model controller d_cosim simulation="ivlng" sim_args=["agree_cosim.vvp"] delay=100p
abfin [b_finished] [finished] unit_bit

* controller outputs that reach the comparator
about [d_comp_en d_cp6 d_cp5 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_cn6 d_cn5 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0
+ d_fp2 d_fp1 d_fp0 d_fn2 d_fn1 d_fn0]
+ [comp_en cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* comparator clock from the clock gate's own cell, trim enables through the boundary buffers
xcompare comp_clk clk_conv comp_en vdd vss sg13g2_and2_2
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

* comparator and trim array
xcmp vinp vinn comp_clk outp outn tcp0 tcp1 tcp2 tcp3 tcp4 tcp5 tcp6
+ tcn0 tcn1 tcn2 tcn3 tcn4 tcn5 tcn6 tfp0 tfp1 tfp2 tfn0 tfn1 tfn2 vdd vss comparator

* decision to the logic
xbdec dec outp vdd vss sg13g2_buf_1
xbdum decb outn vdd vss sg13g2_buf_1

* estimated wire loads, as in the converter
cw_comp_clk comp_clk vss 8f
cw_dec dec vss 5f

* Solver settings of the converter benches (benches/katsar_tb.inc), as in the
* level deck. At trtol=0.2 this deck stopped with "timestep too small" at tt,
* 9 to 10 ns into a decision at node vinp (29.07 us with cshunt=1e-17, 297.2 us
* with 1e-16).
.options method=gear reltol=1e-3 trtol=0.1 rshunt=1e12 cshunt=1e-17 convstep=100 convabsstep=100

.tran 50n 2000u
.save v(finished)

.control
set num_threads=1
stop when v(finished) > 0.5
run
.endc
.end
