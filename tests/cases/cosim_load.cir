Control logic in d_cosim after reset

* Run from this folder, because the shared object's path is relative to it
.option noinit
vsupply supply 0 1.8
vref ref 0 pulse(0 1.8 0 200p 200p 12.3n 25n)
vreset reset 0 pwl(0 0 210n 0 210.2n 1.8)
vlow low 0 0

* Drive the logic through bridges
.model input_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model output_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
ainputs [reset ref low low low low low low low low low low low low low low]
+ [rst_n ref_d fb_d near_d write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0] input_bridge

acontrol [rst_n ref_d fb_d near_d write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [assist_up assist_down band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 n4 n3 n2 n1 n0 preset_d bias_en_d clk_enable_d lock_d lol_d cal_fail_d ratio_err_d] control
.model control d_cosim(simulation="../../build/logic/cindel_cosim.so" delay=1n)

aoutputs [bias_en_d preset_d clk_enable_d] [bias_en preset clk_enable] output_bridge
rload_bias bias_en 0 100k
rload_preset preset 0 100k
rload_clk clk_enable 0 100k

.control
set num_threads=1
tran 1n 1u
meas tran bias_rise when v(bias_en)=0.9 rise=1
meas tran bias_before find v(bias_en) at=150n
meas tran preset_after find v(preset) at=900n
meas tran clk_enable_after find v(clk_enable) at=900n
print bias_rise bias_before preset_after clk_enable_after
.endc
.end
