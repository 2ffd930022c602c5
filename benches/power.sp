katsar power bench: analog power over 4 conversions after calibration
.include katsar_tb.inc

* input sequence, with the measurement window over conversions 2 to 5
aloop [d_clk_conv d_cal_done d_cal_sat d_valid
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [b_rst_n b_check b_cm1 b_cm0 b_window b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10
+ b_vd9 b_vd8 b_vd7 b_vd6 b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] dc_sequence
.model dc_sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/bench/dc_loop.vvp"] delay=100p
abwin [b_window] [window] unit_bit

.options method=gear reltol=1e-4
.tran 2n 180u
.save v(window) v(vdd) v(vref_src) i(vdd) i(vref)

.control
set num_threads=1
run
meas tran t_start when v(window)=0.5 rise=1
meas tran t_stop when v(window)=0.5 fall=1
let p_vdd = -1e6 * v(vdd) * i(vdd)
let p_vref = -1e6 * v(vref_src) * i(vref)
meas tran vdd_uw avg p_vdd from=t_start to=t_stop
meas tran vref_uw avg p_vref from=t_start to=t_stop
let analog_uw = vdd_uw + vref_uw
let window_us = (t_stop - t_start) * 1e6
echo "window_us = $&window_us"
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "analog_uw = $&analog_uw"
.endc
.end
