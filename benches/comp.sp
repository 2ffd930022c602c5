comparator decision time and energy

* supplies, comparator apart so that its energy can be measured
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* comparator clock from a kit AND cell, as in the converter
vconv conv 0 pulse(0 {vdd} 100n 100p 100p 312n 625n)
xgate clkcell conv vdd vdd 0 sg13g2_and2_1

* Measure the charge that the clock cell delivers into the comparator clock pin.
vclkprobe clkcell clk 0

* differential input through 1 kOhm into a 10 pF top plate on each side
* cycle 1: -10 mV at 0 V, cycle 2: +1 mV at 0 V, cycle 3: -10 mV at vcm, cycle 4: +1 mV at vcm
vsp sp 0 pwl(0 -5m 500n -5m 500.1n 0.5m 1100n 0.5m 1100.1n {vcm-5m} 1700n {vcm-5m} 1700.1n {vcm+0.5m})
vsn sn 0 pwl(0 5m 500n 5m 500.1n -0.5m 1100n -0.5m 1100.1n {vcm+5m} 1700n {vcm+5m} 1700.1n {vcm-0.5m})
rsp sp inp 1k
rsn sn inn 1k
ctopp inp 0 10p
ctopn inn 0 10p

* comparator with its trim at code zero
xdut inp inn clk outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 comparator

* the logic that reads the decision
xloadp bufp outp vdd 0 sg13g2_buf_1
xloadn bufn outn vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 1n 2400n 0 2n

.control
set num_threads=1
save vdd clk outp outn i(vdda) i(vclkprobe)
run
let supply = v(vdd)[0]
let half = supply/2

* decision times, each measured from a change of outp that only a correct decision makes
let decision = -1
let decision_vcm = -1
meas tran decision trig v(clk) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=700n
meas tran decision_vcm trig v(clk) val=$&half rise=4 targ v(outp) val=$&half rise=1 td=1950n

* energy of cycle 2 from the comparator supply, and its clock charge
let supply_charge = 0
let clock_charge = 0
meas tran supply_charge integ i(vdda) from=720n to=1345n
meas tran clock_charge integ i(vclkprobe) from=720n to=740n

if decision > 0
  let decision_ns = decision*1e9
  echo "decision_ns = $&decision_ns"
end
if decision_vcm > 0
  let decision_vcm_ns = decision_vcm*1e9
  echo "decision_vcm_ns = $&decision_vcm_ns"
end
if supply_charge < 0
  if clock_charge > 0
    let energy_fj = (clock_charge - supply_charge)*supply*1e15
    let energy_clock_fj = clock_charge*supply*1e15
    echo "energy_fj = $&energy_fj"
    echo "energy_clock_fj = $&energy_clock_fj"
  end
end
.endc

.end
