Capacitor DAC bit weights, top-plate parasitic and MSB settling

.option method=gear reltol=1e-5

* supply, and reference through 10 ohm
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 10

* bit codes through kit buffers, each bit low to high and back in its own 2 us slot
.param edge=0.1n
vcode0 code0 0 pwl(0 0 1u 0 {1u+edge} {vdd} 2u {vdd} {2u+edge} 0)
vcode1 code1 0 pwl(0 0 3u 0 {3u+edge} {vdd} 4u {vdd} {4u+edge} 0)
vcode2 code2 0 pwl(0 0 5u 0 {5u+edge} {vdd} 6u {vdd} {6u+edge} 0)
vcode3 code3 0 pwl(0 0 7u 0 {7u+edge} {vdd} 8u {vdd} {8u+edge} 0)
vcode4 code4 0 pwl(0 0 9u 0 {9u+edge} {vdd} 10u {vdd} {10u+edge} 0)
vcode5 code5 0 pwl(0 0 11u 0 {11u+edge} {vdd} 12u {vdd} {12u+edge} 0)
vcode6 code6 0 pwl(0 0 13u 0 {13u+edge} {vdd} 14u {vdd} {14u+edge} 0)
vcode7 code7 0 pwl(0 0 15u 0 {15u+edge} {vdd} 16u {vdd} {16u+edge} 0)
vcode8 code8 0 pwl(0 0 17u 0 {17u+edge} {vdd} 18u {vdd} {18u+edge} 0)
xbuffer0 b0 code0 vdd 0 sg13g2_buf_1
xbuffer1 b1 code1 vdd 0 sg13g2_buf_1
xbuffer2 b2 code2 vdd 0 sg13g2_buf_1
xbuffer3 b3 code3 vdd 0 sg13g2_buf_1
xbuffer4 b4 code4 vdd 0 sg13g2_buf_1
xbuffer5 b5 code5 vdd 0 sg13g2_buf_1
xbuffer6 b6 code6 vdd 0 sg13g2_buf_1
xbuffer7 b7 code7 vdd 0 sg13g2_buf_1
xbuffer8 b8 code8 vdd 0 sg13g2_buf_1

* DAC half, loaded by an open sampling switch and one comparator input
vcommon common_source 0 {vcm}
rcommon common_source common 1k
xdac top b0 b1 b2 b3 b4 b5 b6 b7 b8 vref 0 cdac_half
xswitch common top 0 vdd 0 bootstrap_switch
ccomparator top 0 14f $ estimate: one comparator input with its trim gates, until the comparator exists
.ic v(top)={vcm}

.tran 1n 19u 0 1n

.control
set num_threads=1
run

* weight of each bit from its falling and rising top-plate steps, relative to vref
let vref_level = -1
meas tran vref_level find v(vref) at=0.5u
if vref_level < 0.5
  echo "error: no reference level"
  quit 1
end
let weights = vector(9)
let index = 0
foreach slot 1 3 5 7 9 11 13 15 17
  let before_fall = -1
  let after_fall = -1
  let before_rise = -1
  let after_rise = -1
  let time_before_fall = $slot*1e-6 - 5e-9
  let time_after_fall = $slot*1e-6 + 990e-9
  let time_before_rise = $slot*1e-6 + 995e-9
  let time_after_rise = $slot*1e-6 + 1990e-9
  meas tran before_fall find v(top) at=$&time_before_fall
  meas tran after_fall find v(top) at=$&time_after_fall
  meas tran before_rise find v(top) at=$&time_before_rise
  meas tran after_rise find v(top) at=$&time_after_rise
  if before_fall < -0.5 or after_fall < -0.5 or before_rise < -0.5 or after_rise < -0.5
    echo "error: top-plate level missing in slot $slot"
    quit 1
  end
  let weights[index] = ((before_fall - after_fall) + (after_rise - before_rise))/(2*vref_level)
  let index = index + 1
end
let unit = mean(weights)*9/511
if unit <= 0
  echo "error: no bit weight"
  quit 1
end
let total_units = 1/unit
let parasitic_plus_dummy_units = total_units - 511
* the first cut has no dummy capacitor
let dummy_units = 0
let parasitic_units = parasitic_plus_dummy_units - dummy_units
echo "total_units = $&total_units"
echo "parasitic_units = $&parasitic_units"
echo "parasitic_plus_dummy_units = $&parasitic_plus_dummy_units"
let index = 0
while index < 9
  let weight = weights[index]/unit
  echo "weight_b$&index = $&weight"
  let index = index + 1
end

* settling of each falling step to 0.1 LSB, from the bit's edge at the DAC input
let half_supply = vecmax(v(vdd))/2
let tolerance = 0.1*vref_level/512
let settle_worst_ns = 0
let bit = 0
foreach slot 1 3 5 7 9 11 13 15 17
  let window_start = $slot*1e-6 - 0.1e-6
  let window_end = $slot*1e-6 + 0.99e-6
  let final_level = -1
  let edge_time = -1
  let settle_time = -1
  meas tran final_level find v(top) at=$&window_end
  meas tran edge_time when v(b$&bit)=$&half_supply rise=1 from=$&window_start
  let settle_error = abs(v(top) - final_level)
  meas tran settle_time when settle_error=$&tolerance fall=LAST from=$&edge_time to=$&window_end
  if final_level < -0.5 or edge_time < 0 or settle_time < 0
    echo "error: step of bit $&bit did not settle"
    quit 1
  end
  let step_ns = (settle_time - edge_time)*1e9
  echo "bit $&bit settles in $&step_ns ns"
  if step_ns > settle_worst_ns
    let settle_worst_ns = step_ns
  end
  let bit = bit + 1
end
let settle_ns = step_ns
echo "settle_ns = $&settle_ns"
echo "settle_worst_ns = $&settle_worst_ns"
.endc

.end
