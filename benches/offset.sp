offset bench: residual offset, both modes
* out_s - out_r with no charge; signoff draws 30 mismatch seeds.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/short.sp

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}
Xt rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a sample_s sample_r 0 seqpwl
Xd rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18

* ---- circuit and loads
Xb vdd vdd18 0 rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r pd0 colbench

* ---- analysis and figures
.tran 0.1n {tb_end} 0 0.5n
.save v(out_s) v(out_r) v(sample_s) v(sample_r)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(out_s) v(out_r) v(sample_s) v(sample_r)
.endc
.end
