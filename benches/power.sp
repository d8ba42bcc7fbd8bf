power bench: average power, both modes
* vdd and vdd18 over ten read cycles per mode.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/long.sp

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
.tran 0.1n {tb_end} 0 0.2n
.save v(vdd) v(vdd18) i(Vdd) i(Vdd18)
.control
set num_threads=1
run
let p_col = -(v(vdd)*i(Vdd) + v(vdd18)*i(Vdd18))
let f1 = tb_fast0 + tb_rf
let f2 = tb_fast0 + 11*tb_rf
let s1 = tb_slow0 + tb_rs
let s2 = tb_slow0 + 11*tb_rs
meas tran e_fast integ p_col from=$&f1 to=$&f2
meas tran e_slow integ p_col from=$&s1 to=$&s2
let fast_mw = e_fast / (10*tb_rf) * 1e3
let slow_mw = e_slow / (10*tb_rs) * 1e3
echo "fast_mw = $&fast_mw"
echo "slow_mw = $&slow_mw"
.endc
.end
