column bench: charge pattern, both modes
* The whole column with its sequencer in d_cosim; misreads per mode.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp

* ---- options and parameters
.param qe=1.602176634e-19
.param tf0=32.5e-9 trf=70e-9 trs=125e-9
.param ts0={tf0+32*trf}
.param tmode1={tf0+19*trf+25e-9} tmode2={ts0+19*trs+60e-9} tstop={ts0+25*trs+15e-9}

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
* clock 200 MHz and pins from the chip's logic, each through 50 Ohm with 100 ps edges
Vclk clk_s 0 pulse(0 {vdd18} 2.5n 0.1n 0.1n 2.4n 5n)
Rclk clk_s clk 50
Vrstn rstn_s 0 pwl(0 0 20n 0 20.1n {vdd18})
Rrstn rstn_s rst_n 50
Vmode mode_s 0 pwl(0 0 {tmode1} 0 {tmode1+0.1e-9} {vdd18} {tmode2} {vdd18} {tmode2+0.1e-9} 0)
Rmode mode_s mode 50
Vrun run_s 0 {vdd18}
Rrun run_s run 50
Xseq clk rst_n mode run rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ sample_s sample_r valid vdd18 0 seqdrive

* ---- circuit and loads
Xb vdd vdd18 0 rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r pd0 colbench
* pd0 gets the pattern through Vq, which measures it
Vq pd0 qn 0
Iq qn 0 pwl(
+ 0 0
+ {tf0+16*trf+63e-9} 0 {tf0+16*trf+63e-9+0.1e-9} {500*qe/2e-9} {tf0+16*trf+63e-9+2e-9} {500*qe/2e-9} {tf0+16*trf+63e-9+2.1e-9} 0
+ {tf0+17*trf+63e-9} 0 {tf0+17*trf+63e-9+0.1e-9} {2000*qe/2e-9} {tf0+17*trf+63e-9+2e-9} {2000*qe/2e-9} {tf0+17*trf+63e-9+2.1e-9} 0
+ {tf0+19*trf+63e-9} 0 {tf0+19*trf+63e-9+0.1e-9} {1000*qe/2e-9} {tf0+19*trf+63e-9+2e-9} {1000*qe/2e-9} {tf0+19*trf+63e-9+2.1e-9} 0
+ {tf0+20*trf+63e-9} 0 {tf0+20*trf+63e-9+0.1e-9} {2000*qe/2e-9} {tf0+20*trf+63e-9+2e-9} {2000*qe/2e-9} {tf0+20*trf+63e-9+2.1e-9} 0
+ {tf0+21*trf+63e-9} 0 {tf0+21*trf+63e-9+0.1e-9} {250*qe/2e-9} {tf0+21*trf+63e-9+2e-9} {250*qe/2e-9} {tf0+21*trf+63e-9+2.1e-9} 0
+ {ts0+16*trs+105e-9} 0 {ts0+16*trs+105e-9+0.1e-9} {500*qe/2e-9} {ts0+16*trs+105e-9+2e-9} {500*qe/2e-9} {ts0+16*trs+105e-9+2.1e-9} 0
+ {ts0+17*trs+105e-9} 0 {ts0+17*trs+105e-9+0.1e-9} {2000*qe/2e-9} {ts0+17*trs+105e-9+2e-9} {2000*qe/2e-9} {ts0+17*trs+105e-9+2.1e-9} 0
+ {ts0+19*trs+105e-9} 0 {ts0+19*trs+105e-9+0.1e-9} {1000*qe/2e-9} {ts0+19*trs+105e-9+2e-9} {1000*qe/2e-9} {ts0+19*trs+105e-9+2.1e-9} 0
+ {ts0+20*trs+105e-9} 0 {ts0+20*trs+105e-9+0.1e-9} {2000*qe/2e-9} {ts0+20*trs+105e-9+2e-9} {2000*qe/2e-9} {ts0+20*trs+105e-9+2.1e-9} 0
+ {ts0+21*trs+105e-9} 0 {ts0+21*trs+105e-9+0.1e-9} {250*qe/2e-9} {ts0+21*trs+105e-9+2e-9} {250*qe/2e-9} {ts0+21*trs+105e-9+2.1e-9} 0
+ )

* ---- analysis and figures
.tran 20p {tstop} 0 100p
.save v(out_s) v(out_r) v(sample_s) v(sample_r) v(valid) i(Vq)
.control
set num_threads=1
run
let i_q = i(Vq)
set wr_singlescale
set wr_vecnames
wrdata column.txt v(out_s) v(out_r) v(sample_s) v(sample_r) v(valid) i_q
.endc
.end
