core bench: CVF at the hold nodes
* hs - hr of a 2000 e- read, fast mode, the core extracted.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include cells/pixel.sp
.include cells/outbuf.sp
.include cells/lvlshift.sp
.include cells/rstbdrv.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/short.sp

* ---- options and parameters
.param qe=1.602176634e-19 pf={tb_f_shr+3e-9}
.csparam t_end={tb_fast0+3*tb_rf+5e-9}

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}

* sequencer's edges through the kit buffers
Xt s_rst s_clamp s_csen s_rsel s_bias_en s_shs s_shr s_mode sample_s sample_r 0 seqpwl
Xd s_rst s_clamp s_csen s_rsel s_bias_en s_shs s_shr s_mode
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18

* ---- circuit and loads
* the core with the rest of the column as its load
Xcore pd0 pd1 pd2 pd3 col rst rstb clamp csen rsel ibias bias_en bias_enb mode modeb
+ shs shsb shr shrb hs hr vbp vrst vclamp vdd 0 core
Xperi vdd vdd18 0 vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r
+ pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col rst rstb clamp csen rsel bias_en bias_enb mode modeb shs shsb shr shrb hs hr vbp vrst periphery
Xenv vdd 0 vclamp ibias out_s out_r pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13
+ pd14 pd15 colenv

* charge: 2000 e- for the second read, in P4 of the first
Vq pd0 qn 0
Iq qn 0 pwl(0 0 {tb_fast0+pf} 0 {tb_fast0+pf+0.1e-9} {2000*qe/2e-9}
+ {tb_fast0+pf+2e-9} {2000*qe/2e-9} {tb_fast0+pf+2.1e-9} 0)

* ---- analysis and figures
.tran 0.1n {tb_fast0+3*tb_rf+5e-9} 0 0.2n
.save v(hs) v(hr) v(sample_s) v(sample_r) i(Vq)
.control
set num_threads=1
run
meas tran q_in integ i(Vq) from=0 to=t_end
let q_e = q_in / 1.602176634e-19
echo "charge_e = $&q_e"
* hold nodes at the end of each read phase: hs at sample_s, hr at sample_r
meas tran ts0 when v(sample_s)=0.8 rise=1
meas tran ts1 when v(sample_s)=0.8 rise=2
meas tran ts2 when v(sample_s)=0.8 rise=3
meas tran tr0 when v(sample_r)=0.8 rise=1
meas tran tr1 when v(sample_r)=0.8 rise=2
meas tran tr2 when v(sample_r)=0.8 rise=3
meas tran s0 find v(hs) at=ts0
meas tran s1 find v(hs) at=ts1
meas tran s2 find v(hs) at=ts2
meas tran r0 find v(hr) at=tr0
meas tran r1 find v(hr) at=tr1
meas tran r2 find v(hr) at=tr2
let d0 = s0 - r0
let zero_mv = 1e3 * d0
let d1 = s1 - r1
let d2 = s2 - r2
let cvf_uv_per_e = 1e6 * (d1 - (d0 + d2) / 2) / q_e
echo "signal_zero_mv = $&zero_mv"
echo "cvf_uv_per_e = $&cvf_uv_per_e"
.endc
.end
