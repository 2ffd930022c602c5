comparator trip points for the model

* supplies
vdd vdd 0 {vdd}

* Comparator clock through 1 kOhm, 160 ns period. The 80 ns of evaluation are
* over three times the decision time of a 1 mV input at vcm at ss, because the
* decisions near a trip point regenerate from a far smaller difference.
vconv conv 0 pulse(0 {vdd} 20n 100p 100p 80n 160n)
rgate conv clk 1k

* load the clock with the estimated run to the comparator, as in the converter
cwclk clk 0 8f

* search loop, sees the clock and outp, drives the trim pins, the common mode and the bench DAC
aread [clk outp] [tick decision] read_bridge
.model read_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
asearch [tick decision] [done cm1 cm0 cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] search
.model search d_cosim simulation="ivlng" delay=10p sim_args=["trip_search.vvp"]

* trim pins at vdd level
atrim [done cp6 cp5 cp4 cp3 cp2 cp1 cp0 cn6 cn5 cn4 cn3 cn2 cn1 cn0 fp2 fp1 fp0 fn2 fn1 fn0]
+ [finished pin_cp6 pin_cp5 pin_cp4 pin_cp3 pin_cp2 pin_cp1 pin_cp0 pin_cn6 pin_cn5 pin_cn4 pin_cn3 pin_cn2 pin_cn1 pin_cn0
+ pin_fp2 pin_fp1 pin_fp0 pin_fn2 pin_fn1 pin_fn0] trim_bridge
.model trim_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* bench DAC: 4 uV steps around zero, common mode 0, 250 or 500 mV
alevel [cm1 cm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [c1 c0 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] level_bridge
.model level_bridge dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bdiff diff 0 v='4e-6*(1*v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) +
+ 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) +
+ 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) +
+ 4096*v(b12) + 8192*v(b13) + 16384*v(b14) + 32768*v(b15)
+ - 32768)'
bcommon common 0 v='0.5*v(c1) + 0.25*v(c0)'
bsp sp 0 v='v(common) + 0.5*v(diff)'
bsn sn 0 v='v(common) - 0.5*v(diff)'

* source resistance into a 10 pF top plate on each side
rsp sp inp 100
rsn sn inn 100
ctopp inp 0 10p
ctopn inn 0 10p

xdut inp inn clk outp outn pin_cp0 pin_cp1 pin_cp2 pin_cp3 pin_cp4 pin_cp5 pin_cp6
+ pin_cn0 pin_cn1 pin_cn2 pin_cn3 pin_cn4 pin_cn5 pin_cn6
+ pin_fp0 pin_fp1 pin_fp2 pin_fn0 pin_fn1 pin_fn2 vdd 0 comparator

* the logic that reads the decision
xloadp bufp outp vdd 0 sg13g2_buf_1
xloadn bufn outn vdd 0 sg13g2_buf_1

* Solver settings of the trim deck, for the reasons given there
.option method=gear reltol=1e-3 trtol=0.2 rshunt=1e12 cshunt=1e-17 convstep=100 convabsstep=100
.tran 1n 200u 0 5n

.control
set num_threads=1
save vdd outp finished clk xdut.latchp xdut.latchn xdut.intp xdut.intn
stop when v(finished) > 0.5
run

* Integration time of the first settling decision: from the clock edge to the
* rise of a latch node, where the cross-coupled pair starts to regenerate.
let supply = vecmax(v(vdd))
let half = supply/2
let start_level = 0.1*supply
let clock_edge = -1
let latch_p = -1
let latch_n = -1
meas tran clock_edge when v(clk)=$&half rise=1
meas tran latch_p when v(xdut.latchp)=$&start_level rise=1 from=$&clock_edge
meas tran latch_n when v(xdut.latchn)=$&start_level rise=1 from=$&clock_edge
if clock_edge > 0 and latch_p > 0 and latch_n > 0
  let latch_start = latch_p
  if latch_n < latch_p
    let latch_start = latch_n
  end
  let integration_ns = (latch_start - clock_edge)*1e9
  let level_p = -1
  let level_n = -1
  meas tran level_p find v(xdut.intp) at=$&latch_start
  meas tran level_n find v(xdut.intn) at=$&latch_start
  if level_p > -0.5 and level_n > -0.5
    let integration_level = (level_p + level_n)/2
    echo "integration_ns = $&integration_ns"
    echo "integration_level = $&integration_level"
  end
end
.endc

.end
