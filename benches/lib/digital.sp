* digital: drive from the sequencer to the column
* seqdrive: the sequencer in d_cosim with its bridges and buffers; lines18: the buffers alone

.subckt lines18 a_rst a_clamp a_csen a_rsel a_bias_en a_shs a_shr a_mode
+ rst clamp csen rsel bias_en shs shr mode vdd18 vss
Xb_rst a_rst vss vss vdd18 vdd18 rst sky130_fd_sc_hd__buf_2
Xb_clamp a_clamp vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2
Xb_csen a_csen vss vss vdd18 vdd18 csen sky130_fd_sc_hd__buf_2
Xb_rsel a_rsel vss vss vdd18 vdd18 rsel sky130_fd_sc_hd__buf_2
Xb_bias_en a_bias_en vss vss vdd18 vdd18 bias_en sky130_fd_sc_hd__buf_2
Xb_shs a_shs vss vss vdd18 vdd18 shs sky130_fd_sc_hd__buf_2
Xb_shr a_shr vss vss vdd18 vdd18 shr sky130_fd_sc_hd__buf_2
Xb_mode a_mode vss vss vdd18 vdd18 mode sky130_fd_sc_hd__buf_2
.ends lines18

.subckt seqdrive clk rst_n mode run rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ sample_s sample_r valid vdd18 vss
* inputs: threshold at half of vdd18, 10 ps
Ain [clk rst_n mode run] [d_clk d_rst_n d_mode d_run] seq_in
.model seq_in adc_bridge(in_low={vdd18/2} in_high={vdd18/2} rise_delay=10p fall_delay=10p)
* the sequencer; ports in the module's order, inputs then outputs, a vector MSB first
Aseq [d_clk d_rst_n d_mode d_run]
+ [d_rst d_clamp d_csen d_rsel d_bias_en d_shs d_shr d_mode_q d_row3 d_row2 d_row1 d_row0
+  d_sample_s d_sample_r d_valid] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p
* outputs: 0 .. vdd18, 100 ps edges
Aout [d_rst d_clamp d_csen d_rsel d_bias_en d_shs d_shr d_mode_q d_sample_s d_sample_r d_valid]
+ [a_rst a_clamp a_csen a_rsel a_bias_en a_shs a_shr a_mode a_sample_s a_sample_r a_valid] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd18} out_undef=0 input_load=1f
+ t_rise=100p t_fall=100p)
Xl a_rst a_clamp a_csen a_rsel a_bias_en a_shs a_shr a_mode
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18 vss lines18
* markers: buffered as the lines are (a bridge output with no load stalls the time step)
Xb_sample_s a_sample_s vss vss vdd18 vdd18 sample_s sky130_fd_sc_hd__buf_2
Xb_sample_r a_sample_r vss vss vdd18 vdd18 sample_r sky130_fd_sc_hd__buf_2
Xb_valid a_valid vss vss vdd18 vdd18 valid sky130_fd_sc_hd__buf_2
.ends seqdrive
