Capacitor DAC bit weights, top-plate parasitic and bit settling

.option method=gear reltol=1e-5

* supply, and reference through 10 ohm
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 10

* conversion clock through the clock gate, comparator enabled, sample phase off
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 312.3n 625n)
rclock clock_source clock 50
xgate 0 clock 0 0 vdd sample comp_clk vdd 0 clock_gate

* bit codes through kit buffers
* Each bit of the p half goes high just after one falling clock edge and low two periods later,
* as the controller switches a bottom plate at the start of the comparator's reset phase.
.param edge=0.1n first=2.8125u slot=2.5u hold=1.25u
vcode0 code0 0 pwl(0 0 {first} 0 {first+edge} {vdd} {first+hold} {vdd} {first+hold+edge} 0)
vcode1 code1 0 pwl(0 0 {first+slot} 0 {first+slot+edge} {vdd} {first+slot+hold} {vdd} {first+slot+hold+edge} 0)
vcode2 code2 0 pwl(0 0 {first+2*slot} 0 {first+2*slot+edge} {vdd} {first+2*slot+hold} {vdd} {first+2*slot+hold+edge} 0)
vcode3 code3 0 pwl(0 0 {first+3*slot} 0 {first+3*slot+edge} {vdd} {first+3*slot+hold} {vdd} {first+3*slot+hold+edge} 0)
vcode4 code4 0 pwl(0 0 {first+4*slot} 0 {first+4*slot+edge} {vdd} {first+4*slot+hold} {vdd} {first+4*slot+hold+edge} 0)
vcode5 code5 0 pwl(0 0 {first+5*slot} 0 {first+5*slot+edge} {vdd} {first+5*slot+hold} {vdd} {first+5*slot+hold+edge} 0)
vcode6 code6 0 pwl(0 0 {first+6*slot} 0 {first+6*slot+edge} {vdd} {first+6*slot+hold} {vdd} {first+6*slot+hold+edge} 0)
vcode7 code7 0 pwl(0 0 {first+7*slot} 0 {first+7*slot+edge} {vdd} {first+7*slot+hold} {vdd} {first+7*slot+hold+edge} 0)
vcode8 code8 0 pwl(0 0 {first+8*slot} 0 {first+8*slot+edge} {vdd} {first+8*slot+hold} {vdd} {first+8*slot+hold+edge} 0)
xbuffer0 b0 code0 vdd 0 sg13g2_buf_1
xbuffer1 b1 code1 vdd 0 sg13g2_buf_1
xbuffer2 b2 code2 vdd 0 sg13g2_buf_1
xbuffer3 b3 code3 vdd 0 sg13g2_buf_1
xbuffer4 b4 code4 vdd 0 sg13g2_buf_1
xbuffer5 b5 code5 vdd 0 sg13g2_buf_1
xbuffer6 b6 code6 vdd 0 sg13g2_buf_1
xbuffer7 b7 code7 vdd 0 sg13g2_buf_1
xbuffer8 b8 code8 vdd 0 sg13g2_buf_1

* both DAC halves, each with its open sampling switch, the n half held at its sampled code
vcommon common_source 0 {vcm}
rcommon_p common_source common_p 1k
rcommon_n common_source common_n 1k
xdacp topp b0 b1 b2 b3 b4 b5 b6 b7 b8 vref 0 cdac_half
xdacn topn 0 0 0 0 0 0 0 0 0 vref 0 cdac_half
xswitchp common_p topp sample vdd 0 bootstrap_switch
xswitchn common_n topn sample vdd 0 bootstrap_switch

* comparator on both top plates, trim at code zero, outputs into the kit buffers of the converter
xcomparator topp topn comp_clk outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 comparator
xdecision decision outp vdd 0 sg13g2_buf_1
xdummy decision_b outn vdd 0 sg13g2_buf_1
.ic v(topp)={vcm} v(topn)={vcm}

.tran 1n 25.3u 0 5n

.control
set num_threads=1
save v(topp) v(vref) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8)
run

* Levels are read at the end of a reset phase, 5 ns before a rising clock edge, so that the
* comparator is in the same state at every reading and its kickback has died away. The top
* plate leaks by up to 0.1 mV a period at ff with the plate near 0 V, so each level is carried
* to the bit edge along its own drift over the neighbouring period, which keeps leakage out of
* the weights.
let vref_level = -1
meas tran vref_level find v(vref) at=0.5u
if vref_level < 0.5
  echo "error: no reference level"
  quit 1
end
let weights = vector(9)
let levels = vector(6)
let index = 0
while index < 9
  let edge_rise = 2.8125e-6 + index*2.5e-6
  let reading = 0
  while reading < 6
    let level = -1
    let time_reading = edge_rise - 317.5e-9 + (reading - 1)*625e-9
    meas tran level find v(topp) at=$&time_reading
    if level < -0.5
      echo "error: top-plate level missing for bit $&index"
      quit 1
    end
    let levels[reading] = level
    let reading = reading + 1
  end
  let high_before_rise = levels[1] + (levels[1] - levels[0])*317.5/625
  let low_after_rise = levels[2] - (levels[3] - levels[2])*307.5/625
  let low_before_fall = levels[3] + (levels[3] - levels[2])*317.5/625
  let high_after_fall = levels[4] - (levels[5] - levels[4])*307.5/625
  let weights[index] = ((high_before_rise - low_after_rise) + (high_after_fall - low_before_fall))/(2*vref_level)
  let index = index + 1
end
let unit = mean(weights)*9/511
if unit <= 0
  echo "error: no bit weight"
  quit 1
end
let total_units = 1/unit
let parasitic_plus_dummy_units = total_units - 511
echo "total_units = $&total_units"
echo "parasitic_plus_dummy_units = $&parasitic_plus_dummy_units"
let index = 0
while index < 9
  let weight = weights[index]/unit
  echo "weight_b$&index = $&weight"
  let index = index + 1
end

* settling of each bit's step to 0.1 LSB inside the reset phase that follows its edge
let half_supply = vecmax(v(vdd))/2
let tolerance = 0.1*vref_level/512
let settle_worst_ns = 0
let index = 0
while index < 9
  let window_start = 2.8125e-6 + index*2.5e-6 - 0.1e-6
  let window_end = window_start + 0.1e-6 + 310e-9
  let time_final = window_start + 0.1e-6 + 932.5e-9
  let final_level = -1
  let edge_time = -1
  let end_level = -1
  let settle_time = -1
  meas tran final_level find v(topp) at=$&time_final
  meas tran end_level find v(topp) at=$&window_end
  meas tran edge_time when v(b$&index)=$&half_supply rise=1 from=$&window_start
  let settle_error = abs(v(topp) - final_level)
  meas tran settle_time when settle_error=$&tolerance fall=LAST from=$&edge_time to=$&window_end
  if final_level < -0.5 or end_level < -0.5 or edge_time < 0 or settle_time < 0
    echo "error: step of bit $&index did not settle"
    quit 1
  end
  if abs(end_level - final_level) > tolerance
    echo "error: bit $&index is not within 0.1 LSB at the end of the reset phase"
    quit 1
  end
  let step_ns = (settle_time - edge_time)*1e9
  echo "bit $&index settles in $&step_ns ns"
  if step_ns > settle_worst_ns
    let settle_worst_ns = step_ns
  end
  let index = index + 1
end
echo "settle_worst_ns = $&settle_worst_ns"
.endc

.end
