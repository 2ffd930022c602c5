# katsar

katsar is a 10-bit, 100 kS/s differential successive-approximation ADC for the sensor front end of a
body-worn medical chip, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 °C). It samples the
input on the top plates of a binary cap_cmim DAC through two bootstrapped switches, converts with
monotonic switching and a PMOS-input StrongARM comparator, and cancels the comparator's offset at
wake-up with a 4-bit coarse and a 4-bit fine trim array set by its SystemVerilog controller. Full scale
is ±1.0 V differential from a 1.0 V reference, so one LSB is 1.95 mV.

```
 vinp ─[bootstrap_switch]─┬─ topp ─────────────────┐
                          │  cdac_half (p)         │     ┌───────────────┐
 vinn ─[bootstrap_switch]─┼─ topn ──────────┐      ├────►│ comparator    │── dec ──┐
                          │  cdac_half (n)  │      │     │ StrongARM and │         │
                          │                 └──────┴────►│ trim array    │         │
 clk_sample, clk_conv ─►[clock_gate]─ sample, comp_clk ─►└───────▲───────┘         │
                                                                  │ trim enables   │
 vref, vdd, vss            bottom-plate drivers ◄─ dac_p[8:0], dac_n[8:0] ─────────┤
 rst_n, check ──────────────────────────────────────► katsar_ctrl (SystemVerilog) ◄┘
                 data[9:0], valid, cal_done, cal_sat, trim_code[7:0], check_sign, check_valid
```

## Results

The comparator with its trim array is drawn in Magic (layout/comparator.tcl) and signed off through
signoff/comparator.toml on its extraction: zero DRC errors, an LVS match, and a decision time of 14.23 ns
at ss_1v08_0c. The converter figures come from ngspice through `signoff sim signoff/katsar.toml BENCH
--corner CORNER`, with the comparator simulated as its extracted core, the other blocks as their
schematics, and the controller in d_cosim where the bench holds it. The SNDR comes from the
real-number model, fed by block simulations of the same corner. The corners are tt, ss_1v08_0c (ss) and
ff_1v32_70c (ff); mismatch runs have 8 fixed-seed samples at tt. The figures below are from the CI run
on commit 93d6eae.

| Figure | Limit | Result | Run |
|---|---|---|---|
| DC error, 8 inputs after calibration, typical | ±1 LSB | 1 LSB | dc, tt, extracted |
| DC error, 8 inputs after calibration, every corner | ±2 LSB | 1 LSB at each corner | dc, extracted |
| Residual offset after calibration | ±1.5 mV | −0.93 (tt), −0.63 (ss), −0.33 mV (ff) | cal, extracted |
| Residual offset, mismatch | ±1.5 mV | −0.93 to +0.68 mV | cal, samples, extracted |
| Calibration time from reset | 256 clocks | 73 (tt), 73 (ss), 66 (ff); 45 to 66 with mismatch | cal, extracted |
| Offset before trim | printed | −0.25 mV at the corners, −2.75 to +0.75 mV with mismatch | cal, extracted |
| Decision time, 1 mV at the final-bit common mode | ≤ 20 ns | 10.53 (tt), 13.87 (ss), 8.38 ns (ff) | comp, extracted |
| Analog power at 100 kS/s, typical, DC inputs at codes 254, 257, 510 and 513 | ≤ 2 µW | 1.95 µW (vdd 0.60, vref 1.35) | power, tt, extracted |
| SNDR near Nyquist | ≥ 55 dB (stretch 58) | 61.04 (tt), 61.13 (ss), 60.88 dB (ff) | model |
| SNDR near Nyquist, mismatch | ≥ 55 dB | **60.75 to 61.19 dB in 7 samples; sample 8 stops in the simulator** | model, samples |
| Model against transistors, residual offset | ≤ 0.6 mV | **0.44 (tt), 0.36 mV (ss); ff stops in the simulator** | agree, extracted and model |
| Top-plate parasitic plus dummy | 1 ± 0.1 unit | **1.63 (tt), 1.51 (ss), 1.79 (ff), missed** | dac, extracted |
| Trimmed offset change to 250 mV, mismatch | ±1 mV | **−0.34 to +1.41 mV, two samples outside** | offset, samples, extracted |
| Largest fine step, fine overlap | ≤ 1.0 mV, ≥ 1 step | **missed at ff (and the step at tt), see the datasheet** | trim, extracted |
| Sampling SNDR of the held samples | ≥ 70 dB | 98.2 (tt), 96.7 (ss), 76.5 dB (ff) | sampling |
| Controller bench: failures, saturation misses, unknown outputs | 0 | 0, 0, 0 | logic |
| Controller flow: violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 10.53 ns, 0.113 ns | flow |

Open items, with their reasons, are in `signoff/pending`. The top-plate parasitic is about 1.5 units,
from the comparator's input wiring and its pair and trim gates, and only a parasitic that shrinks (trim
gates that leave the inputs when disabled) can meet the row within the power limit. The fine trim step
is partly made of the units' channel charge, so on the extraction it does not track the coarse step
from ss to ff, and it also shrinks with common mode, which moves the trimmed offset in two mismatch
samples. The model bench and the agree bench each stop in ngspice at one sample or corner with
"timestep too small", so two rows lack a value there.

## Running it

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its d_cosim
bridge to Icarus Verilog (`ivlng.so`), Icarus Verilog 13, Magic (it draws the comparator core), the
OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with openroad and yosys, tclsh,
make and Python's matplotlib (for the plots), and `signoff`, the sign-off tool that this project is judged by. KLayout is needed only for
the layout picture (`make layout-png`). `tools/setup` installs what Debian packages give and stops with a
message if the rest is missing. Two commands do the whole set-up and run from a fresh clone:

| Command | What it runs |
|---|---|
| `make main` | the main job: calibration and eight DC conversions of the whole converter on transistors at typical, with the controller in d_cosim (`signoff sim signoff/katsar.toml dc --corner tt`) |
| `make test` | the project's own tests: the bench loops, the SNDR measurement, the model, the agree bench's procedures and the flow script against known answers and inputs that must fail, and the controller's self-checking bench |

`make signoff` runs the whole sign-off, as CI does (`bash .ci/run`): first signoff/comparator.toml,
the drawn core with its DRC, LVS and extracted decision time, then signoff/katsar.toml, the converter,
its model, the agreement of model and transistors, and the controller's bench and flow. The last line
of each run is its verdict, and only a last line of `SIGNOFF PASS` means that the design is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints. `make BENCH CORNER=NAME` runs one bench at one corner, for BENCH
in cal, dc, power, comp, trim, offset, agree, model, dac, bootstrap, gate, sampling, logic and flow,
and NAME in tt, ss_1v08_0c and ff_1v32_70c. Three targets run outside CI: `make crossed` runs each
block's shortest bench at the crossed corners of `benches/crossed.toml`, `make linearity` runs a
long model record for DNL and INL, and `make layout-png` redraws the layout picture.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V analog supply and ground |
| vdd_d | supply | controller supply, kept apart so that analog power can be measured alone |
| vref | input | 1.0 V reference, charges the DAC bottom plates |
| vinp, vinn | input | differential input, ±1.0 V full scale around a 0.5 V common mode |
| clk_sample | input | 100 kHz sample clock; the input is tracked while it is high and held at its falling edge. Both edges on rising edges of clk_conv, high for 4 to 12 of its 16 clk_conv periods (a square wave serves): the sampling switches stay open until the tenth decision is registered |
| clk_conv | input | 1.6 MHz conversion clock |
| rst_n | input | active-low reset; the offset search starts when it is released with check low |
| check | input | offset checks with the trim frozen: at code zero if high at reset release, at the calibrated code if raised after calibration |
| data[9:0], valid | output | offset-binary code, 512 at zero input; valid is high for one clk_conv period per conversion |
| cal_done, cal_sat | output | offset search finished, or stopped at the end of the trim range |
| trim_code[7:0] | output | coarse and fine code in use, each sign and magnitude |
| check_sign, check_valid | output | result of the last offset check, and a one-period strobe at its end |

## Power-up and calibration

Hold the inputs shorted at the common mode (vinp = vinn) from the release of rst_n until cal_done or
cal_sat rises. The search ends at most 164 clk_conv periods (103 µs at 1.6 MHz) after the release. The converter then
waits until the input has been tracked for two full clk_conv periods before its first conversion, and
converts on every falling edge of clk_sample after that. The datasheet (doc/datasheet.rst) gives the
timing and the measured figures.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, and katsar.spice, the analog top |
| rtl/ | katsar_ctrl and its modules, and the d_cosim wrapper katsar_cosim |
| benches/ | ngspice decks, the bench loops that run in d_cosim beside the controller, the logic bench |
| signoff/ | katsar.toml (the converter) and comparator.toml (the drawn core), their locked limits files, and pending |
| model/ | the real-number model, its bench and decks, the SNDR measurement and the linearity script |
| flow/ | the controller's stock OpenROAD flow script, its configuration and constraints |
| tests/ | the project's tests, cases/ (inputs written here), faults/ (planted test bugs) |
| layout/ | comparator.tcl, the Magic script that draws the comparator core |
| doc/ | datasheet, design review, design notes, parasitic estimate, crossed corners, plots |
| tools/ | the set-up script, the crossed-corner runner and the plot generator |
