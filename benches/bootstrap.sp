Bootstrap switch settling, droop, terminal voltage and energy

.option method=gear reltol=1e-4

* sample clock through a kit buffer, 1.25 us track in a 10 us cycle
vclock clock 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 1.25u 10u)
vbuffer buffer_supply 0 {vdd}
xbuffer sample clock buffer_supply 0 sg13g2_buf_2

* settling inputs, a 10 mV step near 0, 0.5 and 1.0 V while tracking
vsource_settle_low source_settle_low 0 pwl(0 0 1u 0 1.001u 0.01)
vsource_settle_mid source_settle_mid 0 pwl(0 0.5 1u 0.5 1.001u 0.51)
vsource_settle_high source_settle_high 0 pwl(0 0.99 1u 0.99 1.001u 1.0)

* leakage inputs, swung across the full range after the top plate is held
* The next sample phase then closes the switch on a top plate 1 V away from its input.
vsource_leak_rise source_leak_rise 0 pwl(0 0 1.5u 0 1.51u 1.0)
vsource_leak_fall source_leak_fall 0 pwl(0 1.0 1.5u 1.0 1.51u 0)

* one switch per input, 1 kohm source, loaded by the DAC half that it samples onto
* Every bottom plate sits at vref while sampling, as in the converter.
.subckt sample_path source top sample supply vref
rsource source vin 1k
xswitch vin top sample supply 0 bootstrap_switch
xload top 0 0 0 0 0 0 0 0 0 vref 0 cdac_half
.ends sample_path

* reference through 10 ohm
vreference reference_source 0 {vref}
rreference reference_source vref 10

vsupply_settle_low supply_settle_low 0 {vdd}
vsupply_settle_mid supply_settle_mid 0 {vdd}
vsupply_settle_high supply_settle_high 0 {vdd}
vsupply_leak_rise supply_leak_rise 0 {vdd}
vsupply_leak_fall supply_leak_fall 0 {vdd}
xsettle_low source_settle_low top_settle_low sample supply_settle_low vref sample_path
xsettle_mid source_settle_mid top_settle_mid sample supply_settle_mid vref sample_path
xsettle_high source_settle_high top_settle_high sample supply_settle_high vref sample_path
xleak_rise source_leak_rise top_leak_rise sample supply_leak_rise vref sample_path
xleak_fall source_leak_fall top_leak_fall sample supply_leak_fall vref sample_path

* start the floating top plates at their inputs
.ic v(top_settle_low)=0 v(top_settle_mid)=0.5 v(top_settle_high)=0.99 v(top_leak_rise)=0 v(top_leak_fall)=1.0

.tran 1n 10.7u 0 10n

.control
set num_threads=1
save all
run

* settling time constant from the 10 to 90 % points of each step
let tau_worst = 0
foreach path settle_low settle_mid settle_high
  let start_level = -1
  let t10 = -1
  let t90 = -1
  meas tran start_level find v(top_$path) at=0.999u
  if start_level < -0.5
    echo "error: no start level on $path"
    quit 1
  end
  let level10 = start_level + 0.001
  let level90 = start_level + 0.009
  meas tran t10 when v(top_$path)=$&level10 rise=1 from=1u
  meas tran t90 when v(top_$path)=$&level90 rise=1 from=1u
  if t10 < 0 or t90 < 0
    echo "error: step on $path did not settle"
    quit 1
  end
  let tau = (t90 - t10)/ln(9)*1e9
  echo "tau on $path: $&tau ns"
  if tau > tau_worst
    let tau_worst = tau
  end
end
echo "tau_ns = $&tau_worst"

* droop over 7 us of hold against a half whose input stays at the held level
foreach path leak_rise leak_fall settle_low settle_high
  let top_begin_$path = -1
  let top_end_$path = -1
  meas tran top_begin_$path find v(top_$path) at=1.55u
  meas tran top_end_$path find v(top_$path) at=8.55u
  if top_begin_$path < -0.5 or top_end_$path < -0.5
    echo "error: droop levels missing on $path"
    quit 1
  end
end
let droop_low = ((top_end_leak_rise - top_begin_leak_rise) - (top_end_settle_low - top_begin_settle_low))*1e3
let droop_high = ((top_end_leak_fall - top_begin_leak_fall) - (top_end_settle_high - top_begin_settle_high))*1e3
echo "droop with top plate near 0 V, input at 1 V: $&droop_low mV"
echo "droop with top plate near 1 V, input at 0 V: $&droop_high mV"
let droop_mv = abs(droop_low)
echo "droop_mv = $&droop_mv"
let droop_top_high_mv = abs(droop_high)
echo "droop_top_high_mv = $&droop_top_high_mv"

* largest voltage across two terminals of any device, every path, whole run
let device_voltage_v = 0
let n_sample = v(sample)
let n_vss = 0*v(sample)
foreach path settle_low settle_mid settle_high leak_rise leak_fall
  let n_hold = v(x{$path}.xswitch.hold)
  let n_vdd = v(supply_$path)
  let n_sample_late = v(x{$path}.xswitch.sample_late)
  let n_hold_late = v(x{$path}.xswitch.hold_late)
  let n_boost_top = v(x{$path}.xswitch.boost_top)
  let n_boost_bottom = v(x{$path}.xswitch.boost_bottom)
  let n_gate = v(x{$path}.xswitch.gate)
  let n_charge_mid = v(x{$path}.xswitch.charge_mid)
  let n_bottom_mid = v(x{$path}.xswitch.bottom_mid)
  let n_on_gate = v(x{$path}.xswitch.on_gate)
  let n_clear = v(x{$path}.xswitch.clear)
  let n_clear_mid = v(x{$path}.xswitch.clear_mid)
  let n_vin = v(x{$path}.vin)
  let n_vout = v(top_$path)
  foreach pair n_hold-n_sample n_hold-n_vdd n_sample-n_vdd n_hold-n_vss n_sample-n_vss n_hold-n_sample_late n_sample_late-n_vdd n_sample_late-n_vss n_hold_late-n_sample_late n_hold_late-n_vdd n_hold_late-n_vss n_boost_bottom-n_boost_top n_boost_bottom-n_gate n_charge_mid-n_sample_late n_charge_mid-n_vdd n_boost_top-n_gate n_boost_top-n_charge_mid n_charge_mid-n_gate n_boost_bottom-n_hold_late n_boost_bottom-n_bottom_mid n_boost_bottom-n_vss n_bottom_mid-n_hold_late n_bottom_mid-n_vss n_bottom_mid-n_hold n_hold-n_on_gate n_gate-n_on_gate n_boost_top-n_on_gate n_boost_bottom-n_on_gate n_clear-n_hold n_clear-n_vdd n_clear-n_hold_late n_gate-n_vdd n_clear-n_gate n_clear-n_clear_mid n_clear-n_vss n_clear_mid-n_hold_late n_clear_mid-n_vss n_clear_mid-n_hold n_gate-n_vin n_boost_bottom-n_vin n_gate-n_vout n_boost_bottom-n_vout n_vin-n_vout
    let pair_voltage = vecmax(abs($pair))
    if pair_voltage > device_voltage_v
      let device_voltage_v = pair_voltage
      echo "largest so far: $pair on $path, $&pair_voltage V"
    end
  end
end
echo "device_voltage_v = $&device_voltage_v"
let supply_level = vecmax(v(buffer_supply))
let device_margin_v = 1.1*supply_level - device_voltage_v
echo "device_margin_v = $&device_margin_v"

* energy from vdd over one whole cycle, worst path
let energy_fj = 0
foreach path settle_low settle_mid settle_high leak_rise leak_fall
  let energy = -1
  meas tran energy integ i(vsupply_$path) from=0.2u to=10.2u
  if energy = -1
    echo "error: no supply current on $path"
    quit 1
  end
  let path_energy = -energy*supply_level*1e15
  echo "energy on $path: $&path_energy fJ"
  if path_energy > energy_fj
    let energy_fj = path_energy
  end
end
echo "energy_fj = $&energy_fj"
.endc

.end
