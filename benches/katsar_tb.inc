* katsar converter with its controller, for the whole-converter benches
* The including deck places the controller with its bench loop in d_cosim: its inputs are the
* d_ nodes of logic_in, and its outputs the d_ nodes below and the loop's b_ nodes.

* supplies and reference
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1
vss vss 0 0

* clocks: 1.6 MHz conversion clock, 100 kHz sample clock high for 4 of its 16 periods
vclk clk_conv_src 0 pulse(0 {vdd} 312.5n 200p 200p 312.3n 625n)
rclk clk_conv_src clk_conv 50
vsmp clk_sample_src 0 pulse(0 {vdd} 10.3125u 200p 200p 2.4998u 10u)
rsmp clk_sample_src clk_sample 50

* reset and check from the bench loop, through its pin drivers
abpin [b_rst_n b_check] [rst_n_src check_src] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=500p t_fall=500p
rrst rst_n_src rst_n 1k
rchk check_src check 1k

* differential input: bench DAC of 18 bits, 10 uV a step, offset binary, and a common-mode select
abvd [b_cm1 b_cm0 b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10 b_vd9 b_vd8 b_vd7 b_vd6
+ b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] [a_cm1 a_cm0 a_vd17 a_vd16 a_vd15 a_vd14 a_vd13 a_vd12 a_vd11
+ a_vd10 a_vd9 a_vd8 a_vd7 a_vd6 a_vd5 a_vd4 a_vd3 a_vd2 a_vd1 a_vd0] unit_bit
.model unit_bit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bvd vd 0 v = 10u*(131072*v(a_vd17) + 65536*v(a_vd16) + 32768*v(a_vd15) + 16384*v(a_vd14)
+ + 8192*v(a_vd13) + 4096*v(a_vd12) + 2048*v(a_vd11) + 1024*v(a_vd10) + 512*v(a_vd9) + 256*v(a_vd8)
+ + 128*v(a_vd7) + 64*v(a_vd6) + 32*v(a_vd5) + 16*v(a_vd4) + 8*v(a_vd3) + 4*v(a_vd2) + 2*v(a_vd1)
+ + v(a_vd0) - 131072)
bcm vcm_in 0 v = {vcm} + 0.5*v(a_cm1) + 0.25*v(a_cm0)
bsp vinp_src 0 v = v(vcm_in) + 0.5*v(vd)
bsn vinn_src 0 v = v(vcm_in) - 0.5*v(vd)
rsp vinp_src vinp 1k
rsn vinn_src vinn 1k

* controller inputs
abin [dec clk_conv clk_sample rst_n check] [d_dec d_clk_conv d_clk_sample d_rst_n d_check] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
* controller outputs that reach the analog blocks
about [d_sample_en d_track d_comp_en
+ d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_cp6 d_cp5 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_cn6 d_cn5 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0
+ d_fp2 d_fp1 d_fp0 d_fn2 d_fn1 d_fn0]
+ [sample_en track comp_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* converter
.include ../spice/katsar.spice
xadc vinp vinn vref vdd vss clk_sample clk_conv sample_en track comp_en
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0 dec katsar

* hold the floating top plates for the operating point
.ic v(xadc.topp)={vcm} v(xadc.topn)={vcm}

* Solver settings of the whole-converter benches. The PSP devices are loaded
* through OSDI, which evaluates them at the last Newton iterate with no predictor
* and no voltage limiting, so when one attempt at a time step fails to converge,
* every shorter retry starts from the same failed iterate and ngspice stops with
* "timestep too small". With reltol=1e-4 that happened now and then in a slow
* regeneration close to a trip point. reltol is therefore ngspice's default, and
* trtol=0.1 holds the truncation-error tolerance (their product) where reltol=1e-4
* had it; a deck that needs less accuracy raises trtol. Gear rides through the
* regeneration, and the shunt resistors keep nodes behind open switches defined.
* XSPICE limits how far an analog input of a code model (the adc_bridge) may move
* between Newton iterations and counts each limited iteration as unconverged, so
* convstep and convabsstep at 100 leave that input free (it draws no current).
* cshunt adds 10 aF from every node to ground.
.options method=gear reltol=1e-3 trtol=0.1 rshunt=1e12 cshunt=1e-17 convstep=100 convabsstep=100
