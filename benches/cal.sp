katsar cal bench: offset before trim, search, residual
.include katsar_tb.inc

* controller and bench loop
actl [d_dec d_check d_rst_n d_clk_sample d_clk_conv]
+ [d_sample_en d_track d_comp_en
+ d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_cp6 d_cp5 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_cn6 d_cn5 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0
+ d_fp2 d_fp1 d_fp0 d_fn2 d_fn1 d_fn0
+ d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_valid d_cal_done d_cal_sat d_check_sign d_check_valid
+ b_finished b_rst_n b_check b_cm1 b_cm0 b_vd17 b_vd16 b_vd15 b_vd14 b_vd13 b_vd12 b_vd11 b_vd10
+ b_vd9 b_vd8 b_vd7 b_vd6 b_vd5 b_vd4 b_vd3 b_vd2 b_vd1 b_vd0] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/bench/cal_cosim.vvp"] delay=100p
abfin [b_finished] [finished] unit_bit

* A looser truncation error than benches/katsar_tb.inc holds the CPU budget. At
* 0.3 the run at ss_1v08_0c stopped with "timestep too small" on vref at 30.3 us
* once reset was released through the controller's synchroniser; 0.25 runs through
* there, with the same figures as 0.4.
.options trtol=0.25
.tran 50n 330u
.save v(finished)

.control
set num_threads=1
stop when v(finished) > 0.5
run
.endc
.end
