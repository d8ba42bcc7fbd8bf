settling bench: read-phase settling, both modes
* Each output against the same read with every phase stretched 10x.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/settle.sp
.include build/timing/settle_x10.sp

* ---- options and parameters
* The figure is a fraction of a mV between two copies of the column with floating pd and hold
* nodes: at the default reltol (1e-3) the integration error alone read 1.26 mV (slow, tt), and with
* the trapezoidal rule the real-rate copy read 0.3 mV away from itself run alone; gear at reltol
* 1e-4 agrees with the copy alone and with a ten times finer step.
.options reltol=1e-4 method=gear
.param qe=1.602176634e-19 pf={tb_f_shr+3e-9} ps={tb_s_shr+5e-9} pf10={tb_f_shr_x10+30e-9} ps10={tb_s_shr_x10+50e-9}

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
+ {tb_fast0+2*tb_rf+pf} 0 {tb_fast0+2*tb_rf+pf+0.1e-9} {2000*qe/2e-9} {tb_fast0+2*tb_rf+pf+2e-9} {2000*qe/2e-9} {tb_fast0+2*tb_rf+pf+2.1e-9} 0
+ {tb_fast0+4*tb_rf+pf} 0 {tb_fast0+4*tb_rf+pf+0.1e-9} {2000*qe/2e-9} {tb_fast0+4*tb_rf+pf+2e-9} {2000*qe/2e-9} {tb_fast0+4*tb_rf+pf+2.1e-9} 0
+ {tb_slow0+2*tb_rs+ps} 0 {tb_slow0+2*tb_rs+ps+0.1e-9} {2000*qe/2e-9} {tb_slow0+2*tb_rs+ps+2e-9} {2000*qe/2e-9} {tb_slow0+2*tb_rs+ps+2.1e-9} 0
+ {tb_slow0+4*tb_rs+ps} 0 {tb_slow0+4*tb_rs+ps+0.1e-9} {2000*qe/2e-9} {tb_slow0+4*tb_rs+ps+2e-9} {2000*qe/2e-9} {tb_slow0+4*tb_rs+ps+2.1e-9} 0
+ )
Xt10 rst_b clamp_b csen_b rsel_b bias_en_b shs_b shr_b mode_b sample_s10 sample_r10 0 seqpwl_x10
Xd10 rst_b clamp_b csen_b rsel_b bias_en_b shs_b shr_b mode_b
+ rst_j clamp_j csen_j rsel_j bias_en_j shs_j shr_j mode_j vdd18d 0 lines18
Xb10 vdd vdd18 0 rst_j clamp_j csen_j rsel_j bias_en_j shs_j shr_j mode_j out_s10 out_r10 pd0x colbench
Vq10 pd0x qn10 0
Iq10 qn10 0 pwl(
+ 0 0
+ {tb_fast0_x10+2*tb_rf_x10+pf10} 0 {tb_fast0_x10+2*tb_rf_x10+pf10+0.1e-9} {2000*qe/2e-9} {tb_fast0_x10+2*tb_rf_x10+pf10+2e-9} {2000*qe/2e-9} {tb_fast0_x10+2*tb_rf_x10+pf10+2.1e-9} 0
+ {tb_fast0_x10+4*tb_rf_x10+pf10} 0 {tb_fast0_x10+4*tb_rf_x10+pf10+0.1e-9} {2000*qe/2e-9} {tb_fast0_x10+4*tb_rf_x10+pf10+2e-9} {2000*qe/2e-9} {tb_fast0_x10+4*tb_rf_x10+pf10+2.1e-9} 0
+ {tb_slow0_x10+2*tb_rs_x10+ps10} 0 {tb_slow0_x10+2*tb_rs_x10+ps10+0.1e-9} {2000*qe/2e-9} {tb_slow0_x10+2*tb_rs_x10+ps10+2e-9} {2000*qe/2e-9} {tb_slow0_x10+2*tb_rs_x10+ps10+2.1e-9} 0
+ {tb_slow0_x10+4*tb_rs_x10+ps10} 0 {tb_slow0_x10+4*tb_rs_x10+ps10+0.1e-9} {2000*qe/2e-9} {tb_slow0_x10+4*tb_rs_x10+ps10+2e-9} {2000*qe/2e-9} {tb_slow0_x10+4*tb_rs_x10+ps10+2.1e-9} 0
+ )

* ---- analysis and figures
.tran 0.1n {max(tb_end, tb_end_x10)} 0 0.5n
.save v(out_s) v(out_r) v(sample_s) v(sample_r) i(Vq) v(out_s10) v(out_r10) v(sample_s10) v(sample_r10) i(Vq10)
.control
set num_threads=1
run
let i_q = i(Vq)
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(out_s) v(out_r) v(sample_s) v(sample_r) i_q
let out_s = v(out_s10)
let out_r = v(out_r10)
let sample_s = v(sample_s10)
let sample_r = v(sample_r10)
let i_q = i(Vq10)
wrdata settling_x10.txt out_s out_r sample_s sample_r i_q
.endc
.end
