comparator trim levels at the final-bit common mode

* supplies
vdd vdd 0 {vdd}

* Clock the comparator as the converter does, through the clock gate's AND
* cell at 1.6 MHz. At the trim deck's 100 ns period the trip points at tt came
* out up to 0.74 mV apart from these (coarse -5), and 0.09 mV at code zero.
vclk clk_conv_src 0 pulse(0 {vdd} 312.5n 200p 200p 312.3n 625n)
rclk clk_conv_src clk_conv 50
ven comp_en 0 {vdd}
xcompare clk clk_conv comp_en vdd 0 sg13g2_and2_2
cwclk clk 0 8f

* level loop, sees the clock and outp, drives the trim pins and the bench DAC
aread [clk outp] [tick decision] read_bridge
.model read_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
alevels [tick decision] [done cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] level_loop
.model level_loop d_cosim simulation="ivlng" delay=10p sim_args=["agree_levels.vvp"]

* trim pins at vdd level
atrim [done cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0]
+ [finished pin_cp6 pin_cp5 pin_cp4 pin_cp3 pin_cp2 pin_cp1 pin_cp0 pin_cn6 pin_cn5 pin_cn4 pin_cn3
+ pin_cn2 pin_cn1 pin_cn0 pin_fp2 pin_fp1 pin_fp0 pin_fn2 pin_fn1 pin_fn0] trim_bridge
.model trim_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* bench DAC: 4 uV steps around zero, at the final-bit common mode
adac [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4
+ b3 b2 b1 b0] dac_bits
.model dac_bits dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bdiff diff 0 v='4e-6*(1*v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) +
+ 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) +
+ 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) +
+ 4096*v(b12) + 8192*v(b13) + 16384*v(b14) + 32768*v(b15)
+ - 32768)'
bsp sp 0 v='0.5*v(diff)'
bsn sn 0 v='-0.5*v(diff)'

* source resistance into a 10 pF top plate on each side, as in the agree deck
rsp sp inp 1k
rsn sn inn 1k
ctopp inp 0 10p
ctopn inn 0 10p

xdut inp inn clk outp outn pin_cp0 pin_cp1 pin_cp2 pin_cp3 pin_cp4 pin_cp5 pin_cp6
+ pin_cn0 pin_cn1 pin_cn2 pin_cn3 pin_cn4 pin_cn5 pin_cn6
+ pin_fp0 pin_fp1 pin_fp2 pin_fn0 pin_fn1 pin_fn2 vdd 0 comparator

* the logic that reads the decision
xloadp bufp outp vdd 0 sg13g2_buf_1
xloadn bufn outn vdd 0 sg13g2_buf_1

* Solver settings of the converter benches (benches/katsar_tb.inc). This deck
* stops now and then with "timestep too small" 8 to 25 ns into a decision: at
* trtol=0.2 at ff (7.82 us, in the AND cell) and at ss (59.7 us, cshunt=1e-16),
* at trtol=0.3 at tt (73.45 us), and at these settings at ff (74.07 us, in the
* AND cell; clocked through 1 kOhm instead, at 19.70 us at the clock node).
* Between trtol=0.3 and 0.2 the coarse trip points moved by up to 0.16 mV.
.option method=gear reltol=1e-3 trtol=0.1 rshunt=1e12 cshunt=1e-17 convstep=100 convabsstep=100
.tran 50n 400u

.control
set num_threads=1
save outp finished
stop when v(finished) > 0.5
run
.endc

.end
