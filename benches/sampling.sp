Sampling linearity: both bootstrapped switches on their arrays, coherent near-Nyquist tone

.option method=gear reltol=1e-4

* supply, and reference through 10 ohm
vsupply vdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source vref 10

* sample clock as in the converter, 2.5 us track in a 10 us cycle, falling at 10 us and every 10 us after
vsample_clock clk_sample_source 0 pulse(0 {vdd} 7.5u 0.2n 0.2n 2.4998u 10u)
rsample_clock clk_sample_source clk_sample 50

* sample phase from the clock gate, comparator held in reset
xgate clk_sample 0 vdd 0 0 sample comp_clk vdd 0 clock_gate

* tone of 31 cycles in 64 samples (48.4 kHz), 0.89 V differential amplitude (-1 dBFS), 1 kohm a side
.param tone_hz={31*100e3/64} amplitude=0.89
vtone_p source_p 0 sin({vcm} {amplitude/2} {tone_hz})
vtone_n source_n 0 sin({vcm} {-amplitude/2} {tone_hz})
rsource_p source_p in_p 1k
rsource_n source_n in_n 1k

* switches onto both arrays, every bottom plate at vref as while sampling in the converter
xswitch_p in_p topp sample vdd 0 bootstrap_switch
xswitch_n in_n topn sample vdd 0 bootstrap_switch
xdac_p topp 0 0 0 0 0 0 0 0 0 vref 0 cdac_half
xdac_n topn 0 0 0 0 0 0 0 0 0 vref 0 cdac_half

* comparator on both top plates, trim at code zero, in reset
xcomparator topp topn comp_clk outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 comparator
.ic v(topp)={vcm} v(topn)={vcm}

.tran 2n 640.4u 0 20n

.control
set num_threads=1
save v(topp) v(topn)
run

* Held difference 300 ns after each falling edge, once the switch is off and its charge is shared.
let index = 0
while index < 64
  let time_held = 10.3e-6 + index*10e-6
  let held_p = -10
  let held_n = -10
  meas tran held_p find v(topp) at=$&time_held
  meas tran held_n find v(topn) at=$&time_held
  if held_p < -5 or held_n < -5
    echo "error: no held level at sample $&index"
    quit 1
  end
  let held = held_p - held_n
  echo "held $&index $&held"
  let index = index + 1
end
.endc

.end
