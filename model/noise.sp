comparator input pair noise for the model

* The StrongARM has no DC operating point in its integration phase, so .noise
* runs on its input pair and tail device alone, copied by the bench script from
* the comparator's netlist in this run into pair_devices.spice. The tail device
* is on, as in evaluation, the gates sit at the final-bit common mode and the
* drains are held at the middle of the integration nodes' swing before the
* latch starts. drain_level and noise_stop come from the script.
.include pair_devices.spice

* supplies
vsupply vdd 0 {vdd}

* differential input around the final-bit common mode
vinput input 0 dc 0 ac 1
einp gate_p 0 input 0 0.5
einn gate_n 0 input 0 -0.5

* drains held at the integration level, the drain currents sensed without noise
vdrainp drain_p_hold 0 {drain_level}
vdrainn drain_n_hold 0 {drain_level}
vsensep drain_p drain_p_hold 0
vsensen drain_n drain_n_hold 0
hsensep sense_p 0 vsensep 1e5
hsensen sense_n 0 vsensen 1e5

.options sparse

.control
set num_threads=1
op
let tail_current = -i(vsupply)*1e6
echo "tail_current_ua = $&tail_current"
noise v(sense_p, sense_n) vinput dec 50 1e5 $&noise_stop
setplot noise2
let noise_mv = inoise_total*1e3
echo "pair_noise_mv = $&noise_mv"
.endc

.end
