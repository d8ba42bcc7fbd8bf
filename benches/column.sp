column: the whole column reads a charge pattern in both modes, sequencer in d_cosim
* The main function (architecture plan, section 5): the whole column as transistors, its
* sequencer (rtl/sequencer.sv) running in ngspice through d_cosim (Icarus), its outputs through
* 100 ps bridges and sky130_fd_sc_hd buffers on vdd18 into the level shifters.
* Timeline, from the sequencer's own timing (the first read starts 32.5 ns after time 0 with the
* clock and reset below; a read is 70 ns fast, 125 ns slow; a frame is 16 reads):
*   frame 1 fast (valid low after reset), frame 2 fast: the pattern 0, 500, 2000, 0, 1000, 2000,
*   250 e- in reads 0..6, zeros after; the mode pin goes slow in the middle of read 3 of frame 2
*   (the sequencer must keep fast timing to the frame's end, with valid high);
*   frame 3 slow (valid low after the mode change), frame 4 slow: the same pattern in reads 0..6;
*   the mode pin goes back to fast in the middle of read 3 of frame 4; the run ends after read 8.
* Each charge is a 2 ns current pulse into pd0 in P4 of the read before the one that reads it.
* The post (benches/post/figures.py column) pairs sample_s and sample_r, sorts the reads into
* modes by their phase length, fits a line per mode through every read marked valid, and counts
* a misread for each read off that line by more than 40 e- (2% of full scale), each valid read
* of unknown timing, and each read missing against 16 fast and 9 slow valid reads.
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.param qe=1.602176634e-19
.param tf0=32.5e-9 trf=70e-9 trs=125e-9
.param ts0={tf0+32*trf}
.param tmode1={tf0+19*trf+25e-9} tmode2={ts0+19*trs+60e-9} tstop={ts0+25*trs+15e-9}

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
