katsar cal bench: offset before trim, search, residual
.include katsar_tb.inc

* bisection loop
aloop [d_clk_conv d_cal_done d_cal_sat d_check_valid d_check_sign]
+ [b_rst_n b_check b_cm1 b_cm0 b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10
+ b_vd9 b_vd8 b_vd7 b_vd6 b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] cal_bisection
.model cal_bisection d_cosim simulation="ivlng" sim_args=["$ROOT/build/bench/cal_loop.vvp"] delay=100p

.options method=gear reltol=1e-4
.tran 2n 330u
.save v(vinp) v(vinn)

.control
set num_threads=1
run
.endc
.end
