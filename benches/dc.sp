katsar dc bench: 8 DC inputs after calibration
.include katsar_tb.inc

* input sequence and code check
aloop [d_clk_conv d_cal_done d_cal_sat d_valid
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [b_rst_n b_check b_cm1 b_cm0 b_window b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10
+ b_vd9 b_vd8 b_vd7 b_vd6 b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] dc_sequence
.model dc_sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/bench/dc_loop.vvp"] delay=100p

.options method=gear reltol=1e-4
.tran 2n 210u
.save v(vinp) v(vinn) v(xadc.topp) v(xadc.topn)

.control
set num_threads=1
run
.endc
.end
