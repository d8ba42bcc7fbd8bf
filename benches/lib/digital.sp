* digital.sp: the digital drive between the sequencer and the column (bench library).
*
* seqdrive: the sequencer (rtl/sequencer.sv, compiled by `make rtl` to build/rtl/sequencer.vvp)
* runs in ngspice's d_cosim (Icarus). Its four inputs are read through adc_bridges at vdd18/2;
* its outputs leave through dac_bridges with 100 ps edges, and each of the eight control lines
* then passes a kit buffer sky130_fd_sc_hd__buf_2 on vdd18 (lines18), as it would in the chip's
* digital block. Every bridge's delays are set here (XSPICE defaults to 1 ns).
*
*   Xseq clk rst_n mode run rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
*   +    sample_s sample_r valid vdd18 vss seqdrive
*
*   inputs   clk rst_n mode run           analog 0 .. vdd18 (rst_n must stay low over at least
*                                         two rising clock edges: the reset is asynchronous but
*                                         d_cosim starts with rst_n already low, so only a clock
*                                         edge applies it)
*   outputs  rst_i .. shr_i               the seven timing lines, buffered, 0 .. vdd18
*            mode_i                       the registered mode (the sequencer's mode_q), buffered
*            sample_s sample_r valid      markers, buffered like the lines, 0 .. vdd18, for the
*                                         bench's measurements (sample_s, sample_r rise at the end
*                                         of the out_s and out_r read phases)
* A deck that instantiates seqdrive gives tran a maximum step (`tran 10p 400n 0 100p` ran to the
* end here): without one, ngspice 45 stopped with "timestep too small" at a rising clock edge in
* fast mode (doc/failures.md).
* row[3:0] stays inside: in the column, the row lines drive pixel 0 at every read.
* The dac_bridges put out 0 for an unknown or high-impedance bit (out_undef = 0), so that no
* level shifter input sits at mid-rail before the sequencer's reset has taken effect.
*
* lines18: the eight buffers alone, for decks driven by the PWL sources of scripts/timing.py
* (build/timing/*.sp drive nodes rst_i .. mode_i):
*
*   Xl rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
*   +  rst_b clamp_b csen_b rsel_b bias_en_b shs_b shr_b mode_b vdd18 vss lines18
*
* then connect rst_b .. mode_b to the column's rst_i .. mode_i ports.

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
