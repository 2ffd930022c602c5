Clock gate truth table and delays

* supply
vsupply vdd 0 {vdd}

* inputs in a Gray sequence through kit buffers, one change per 5 ns slot, 64 slots
* Each input is one bit of the code: clk_conv toggles every other slot, track once in 32.
vsource_clk_conv source_clk_conv 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vsource_comp_en source_comp_en 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
vsource_clk_sample source_clk_sample 0 pulse(0 {vdd} 20n 50p 50p 39.95n 80n)
vsource_sample_en source_sample_en 0 pulse(0 {vdd} 40n 50p 50p 79.95n 160n)
vsource_track source_track 0 pulse(0 {vdd} 80n 50p 50p 159.95n 320n)
xbuffer_clk_conv clk_conv source_clk_conv vdd 0 sg13g2_buf_1
xbuffer_comp_en comp_en source_comp_en vdd 0 sg13g2_buf_1
xbuffer_clk_sample clk_sample source_clk_sample vdd 0 sg13g2_buf_1
xbuffer_sample_en sample_en source_sample_en vdd 0 sg13g2_buf_1
xbuffer_track track source_track vdd 0 sg13g2_buf_1

* gate under test
xgate clk_sample clk_conv sample_en track comp_en sample comp_clk vdd 0 clock_gate

* loads: both sampling switches and the comparator
vcommon common_source 0 {vcm}
rcommon_p common_source common_p 1k
rcommon_n common_source common_n 1k
xswitch_p common_p top_p sample vdd 0 bootstrap_switch
xswitch_n common_n top_n sample vdd 0 bootstrap_switch
xtop_p top_p 0 cap_cmim w=12u l=12u
xtop_n top_n 0 cap_cmim w=12u l=12u
xcomparator top_p top_n comp_clk outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 comparator
.ic v(top_p)={vcm} v(top_n)={vcm}

.tran 10p 320n 0 25p

.control
set num_threads=1
run

* compare both outputs with the expected levels near the end of every slot
let supply_level = vecmax(v(vdd))
let threshold = supply_level/2
let margin = 0.2*supply_level
let gate_errors = 0
let slot = 0
while slot < 64
  let check_time = (slot + 0.8)*5e-9
  let clk_conv_level = -1
  let comp_en_level = -1
  let clk_sample_level = -1
  let sample_en_level = -1
  let track_level = -1
  let sample_level = -1
  let comp_clk_level = -1
  meas tran clk_conv_level find v(clk_conv) at=$&check_time
  meas tran comp_en_level find v(comp_en) at=$&check_time
  meas tran clk_sample_level find v(clk_sample) at=$&check_time
  meas tran sample_en_level find v(sample_en) at=$&check_time
  meas tran track_level find v(track) at=$&check_time
  meas tran sample_level find v(sample) at=$&check_time
  meas tran comp_clk_level find v(comp_clk) at=$&check_time
  if clk_conv_level < -0.5 or comp_en_level < -0.5 or clk_sample_level < -0.5 or sample_en_level < -0.5 or track_level < -0.5 or sample_level < -0.5 or comp_clk_level < -0.5
    echo "error: level missing in slot $&slot"
    quit 1
  end
  let expect_sample = (clk_sample_level gt threshold and sample_en_level gt threshold) or (track_level gt threshold and clk_conv_level lt threshold)
  let expect_comp_clk = clk_conv_level gt threshold and comp_en_level gt threshold
  let sample_wrong = (sample_level gt threshold) ne expect_sample or abs(sample_level - threshold) lt threshold - margin
  let comp_clk_wrong = (comp_clk_level gt threshold) ne expect_comp_clk or abs(comp_clk_level - threshold) lt threshold - margin
  if sample_wrong or comp_clk_wrong
    echo "slot $&slot wrong: sample $&sample_level comp_clk $&comp_clk_level"
    let gate_errors = gate_errors + sample_wrong + comp_clk_wrong
  end
  let slot = slot + 1
end
echo "gate_errors = $&gate_errors"

* delays at the gate inputs, each from a slot where only that input moves
let comp_clk_rise = -1
let comp_clk_fall = -1
let sample_fall = -1
let sample_rise = -1
meas tran comp_clk_rise trig v(clk_conv) val=$&threshold rise=1 from=24n to=29n targ v(comp_clk) val=$&threshold rise=1 from=24n to=29n
meas tran comp_clk_fall trig v(clk_conv) val=$&threshold fall=1 from=14n to=19n targ v(comp_clk) val=$&threshold fall=1 from=14n to=19n
meas tran sample_fall trig v(clk_sample) val=$&threshold fall=1 from=59n to=64n targ v(sample) val=$&threshold fall=1 from=59n to=64n
meas tran sample_rise trig v(clk_sample) val=$&threshold rise=1 from=259n to=264n targ v(sample) val=$&threshold rise=1 from=259n to=264n
if comp_clk_rise < 0 or comp_clk_fall < 0 or sample_fall < 0 or sample_rise < 0
  echo "error: an output edge is missing"
  quit 1
end
let comp_clk_delay_ps = 1e12*comp_clk_rise
if comp_clk_fall > comp_clk_rise
  let comp_clk_delay_ps = 1e12*comp_clk_fall
end
let sample_delay_ps = 1e12*sample_rise
if sample_fall > sample_rise
  let sample_delay_ps = 1e12*sample_fall
end
echo "comp_clk rise and fall: $&comp_clk_rise $&comp_clk_fall s"
echo "sample rise and fall: $&sample_rise $&sample_fall s"
echo "comp_clk_delay_ps = $&comp_clk_delay_ps"
echo "sample_delay_ps = $&sample_delay_ps"
.endc

.end
