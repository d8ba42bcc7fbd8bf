linearity bench: CVF and INL, both modes
* Six charges from 0 to 2000 e- per mode on the sequencer's recorded edges.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/both.sp

* ---- options and parameters
.param qe=1.602176634e-19 pf={tb_f_shr+3e-9} ps={tb_s_shr+5e-9}

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}
Xt rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a sample_s sample_r 0 seqpwl
Xd rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18

* ---- circuit and loads
Xb vdd vdd18 0 rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r pd0 colbench
Vq pd0 qn 0
Iq qn 0 pwl(
+ 0 0
+ {tb_fast0+2*tb_rf+pf} 0 {tb_fast0+2*tb_rf+pf+0.1e-9} {1000*qe/2e-9} {tb_fast0+2*tb_rf+pf+2e-9} {1000*qe/2e-9} {tb_fast0+2*tb_rf+pf+2.1e-9} 0
+ {tb_fast0+4*tb_rf+pf} 0 {tb_fast0+4*tb_rf+pf+0.1e-9} {2000*qe/2e-9} {tb_fast0+4*tb_rf+pf+2e-9} {2000*qe/2e-9} {tb_fast0+4*tb_rf+pf+2.1e-9} 0
+ {tb_fast0+5*tb_rf+pf} 0 {tb_fast0+5*tb_rf+pf+0.1e-9} {250*qe/2e-9} {tb_fast0+5*tb_rf+pf+2e-9} {250*qe/2e-9} {tb_fast0+5*tb_rf+pf+2.1e-9} 0
+ {tb_fast0+6*tb_rf+pf} 0 {tb_fast0+6*tb_rf+pf+0.1e-9} {1500*qe/2e-9} {tb_fast0+6*tb_rf+pf+2e-9} {1500*qe/2e-9} {tb_fast0+6*tb_rf+pf+2.1e-9} 0
+ {tb_fast0+7*tb_rf+pf} 0 {tb_fast0+7*tb_rf+pf+0.1e-9} {500*qe/2e-9} {tb_fast0+7*tb_rf+pf+2e-9} {500*qe/2e-9} {tb_fast0+7*tb_rf+pf+2.1e-9} 0
+ {tb_slow0+2*tb_rs+ps} 0 {tb_slow0+2*tb_rs+ps+0.1e-9} {1000*qe/2e-9} {tb_slow0+2*tb_rs+ps+2e-9} {1000*qe/2e-9} {tb_slow0+2*tb_rs+ps+2.1e-9} 0
+ {tb_slow0+4*tb_rs+ps} 0 {tb_slow0+4*tb_rs+ps+0.1e-9} {2000*qe/2e-9} {tb_slow0+4*tb_rs+ps+2e-9} {2000*qe/2e-9} {tb_slow0+4*tb_rs+ps+2.1e-9} 0
+ {tb_slow0+5*tb_rs+ps} 0 {tb_slow0+5*tb_rs+ps+0.1e-9} {250*qe/2e-9} {tb_slow0+5*tb_rs+ps+2e-9} {250*qe/2e-9} {tb_slow0+5*tb_rs+ps+2.1e-9} 0
+ {tb_slow0+6*tb_rs+ps} 0 {tb_slow0+6*tb_rs+ps+0.1e-9} {1500*qe/2e-9} {tb_slow0+6*tb_rs+ps+2e-9} {1500*qe/2e-9} {tb_slow0+6*tb_rs+ps+2.1e-9} 0
+ {tb_slow0+7*tb_rs+ps} 0 {tb_slow0+7*tb_rs+ps+0.1e-9} {500*qe/2e-9} {tb_slow0+7*tb_rs+ps+2e-9} {500*qe/2e-9} {tb_slow0+7*tb_rs+ps+2.1e-9} 0
+ )

* ---- analysis and figures
.tran 0.1n {tb_end} 0 0.2n
.save v(out_s) v(out_r) v(sample_s) v(sample_r) i(Vq)
.control
set num_threads=1
run
let i_q = i(Vq)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(out_s) v(out_r) v(sample_s) v(sample_r) i_q
.endc
.end
