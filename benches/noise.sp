noise: input noise of the column, an estimate from .noise plus kT/C, both modes
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate (architecture plan, section 5; finding F8):
* 1. A transient of the column (copy A, benches/lib/colbench.sp) driven by the sequencer's
*    recorded edges (build/timing/short.sp) gives the levels of pd0 and the follower gate g_sf
*    just before shs falls in the third read of each mode (S held, zero charge).
* 2. A second copy (B) has its control inputs held at that instant's levels (rsel, csen, bias_en,
*    shs high; rst, clamp, shr low) and pd0 and g_sf pinned at A's levels through 1 GOhm
*    resistors that make no noise; the pins' sources are corrected once for the leakage that
*    flows through them (about 4 mV at pd0 at tt). The bench prints pin_err_<mode>_mv, the worst difference of
*    B's operating point from A's transient at pd0, cs, g_sf, col, hs and out_s: more than 5 mV
*    means the estimate is not of the circuit that runs.
* 3. On B: .noise at out_s from an AC current into pd0 (the output spectrum is written for the
*    post); .ac gives the conversion factor (|v(out_s)| x 2 pi f x q at 1 MHz, where pd0 is
*    capacitive: the pins' corners lie near 10 kHz), the clamp node's capacitance (an AC current into g_sf) and the gain from g_sf to
*    out_s (an AC voltage on g_sf's pin at 100 Hz). A third copy (H, the double-sampling stage
*    and output followers alone, switches open, hs and hr pinned at A's col level) gives the hold
*    capacitance at hs and hr and the followers' gain.
* The post (benches/post/figures.py noise) weights the output spectrum by the double sampling's
* transfer 4 sin^2(pi f dt), dt the time from the S sample to the R sample (20 ns fast, 50 ns
* slow; for white noise this doubles the power), adds the clamp's kT/C twice and kT/C of Cs and
* Cr, and refers the sum to the input by the conversion factor: enc_<mode>_e, e- rms.
* Trap: the kit's fully-on nfet_g5v0d10v5 gives nan (or negative) thermal noise in .noise. Of the
* switches on in B, Men (in series with Mcs's source, Vds near 0) reads nan and ngspice leaves it
* out of the total; Msel, the sink's steering switch and the S switch read positive values. Men's
* share is added by the post as 4kT/Ron times the transfer from a current at its drain to out_s.
* The shifters' output stages and the vrst replica's enable also read nan; their noise reaches
* out_s only through gate lines held at a rail and through vrst behind the open Mrst, and is
* left out.
.include cells/core.sp
.include cells/periphery.sp
.include cells/column.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/short.sp
.param vpd_pin=1.0 vg_pin=2.0 vh_pin=1.0 mode_b=0
.param t_sf={tb_fast0+2*tb_rf+19.5e-9} t_ss={tb_slow0+2*tb_rs+49.5e-9}
.csparam t_sf={tb_fast0+2*tb_rf+19.5e-9} t_ss={tb_slow0+2*tb_rs+49.5e-9}

Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}

* ---- A: the column in operation ----
Xt rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a sample_s sample_r 0 seqpwl
Xd rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18
Xa vdd vdd18 0 rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r pd0 colbench

* ---- B: the column held at the S instant, pd0 and g_sf pinned ----
Vb_on b_on 0 {vdd18}
Vb_off b_off 0 0
Vb_mode b_mode 0 {mode_b*vdd18}
Xb vdd vdd18 0 b_off b_off b_on b_on b_on b_on b_off b_mode out_s_b out_r_b pd0_b colbench
Rpin_pd pd0_b n_vpd 1e9 noisy=0
Vpin_pd n_vpd 0 {vpd_pin}
Rpin_g xb.xcol.xcore.xpix0.g_sf n_vg 1e9 noisy=0
Vpin_g n_vg 0 {vg_pin} ac 0
Iinj 0 pd0_b dc 0 ac 1
Ig 0 xb.xcol.xcore.xpix0.g_sf dc 0 ac 0

* ---- H: sampling stage and followers alone, switches open, hold nodes pinned ----
Xh_ds n_col_h 0 vdd 0 vdd hs_h hr_h 0 dsstage
Vh_col n_col_h 0 {vh_pin}
Xh_buf hs_h hr_h out_s_h out_r_h xb.xcol.vbp vdd 0 outbuf
Ch_s out_s_h 0 1p
Ch_r out_r_h 0 1p
Rpin_hs hs_h n_vh 1e9 noisy=0
Rpin_hr hr_h n_vh 1e9 noisy=0
Vpin_h n_vh 0 {vh_pin} ac 0
Ih 0 hs_h dc 0 ac 0
* Men's channel: the kit's fully-on nfet_g5v0d10v5 gives nan thermal noise in .noise, which ngspice
* leaves out of the total; its share is taken as 4kT/Ron through the transfer from a current at
* its drain (sen) to out_s
Imen 0 xb.xcol.xcore.xpix0.sen dc 0 ac 0

.tran 0.1n {tb_end} 0 0.2n
.save v(pd0) v(xa.xcol.xcore.xpix0.g_sf) v(xa.xcol.xcore.xpix0.cs) v(xa.xcol.col) v(xa.xcol.hs)
+ v(out_s) v(sample_s) v(sample_r)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
foreach mb 0 1
  if $mb = 0
    set mode = fast
    let t_at = t_sf
  else
    set mode = slow
    let t_at = t_ss
  end
  setplot tran1
  meas tran a_pd find v(pd0) at=$&t_at
  meas tran a_g find v(xa.xcol.xcore.xpix0.g_sf) at=$&t_at
  meas tran a_cs find v(xa.xcol.xcore.xpix0.cs) at=$&t_at
  meas tran a_col find v(xa.xcol.col) at=$&t_at
  meas tran a_hs find v(xa.xcol.hs) at=$&t_at
  meas tran a_out find v(out_s) at=$&t_at
  * the transient's levels, kept as variables (vectors stay behind in the transient's plot)
  set lv_pd = $&a_pd
  set lv_g = $&a_g
  set lv_cs = $&a_cs
  set lv_col = $&a_col
  set lv_hs = $&a_hs
  set lv_out = $&a_out
  alterparam vpd_pin = $lv_pd
  alterparam vg_pin = $lv_g
  alterparam vh_pin = $lv_col
  alterparam mode_b = $mb
  reset
  * reset forgets the .save list; the op, ac and noise runs below are single points
  save all
  op
  * one correction for the leakage through the pins (a linear error: one step removes it)
  let c_pd = 2 * $lv_pd - v(pd0_b)
  let c_g = 2 * $lv_g - v(xb.xcol.xcore.xpix0.g_sf)
  set lv_pd_c = $&c_pd
  set lv_g_c = $&c_g
  alterparam vpd_pin = $lv_pd_c
  alterparam vg_pin = $lv_g_c
  reset
  save all
  op
  if $mb = 0
    set dtv = 20e-9
  else
    set dtv = 50e-9
  end
  let e1 = abs(v(pd0_b) - $lv_pd)
  let e2 = abs(v(xb.xcol.xcore.xpix0.g_sf) - $lv_g)
  let e3 = abs(v(xb.xcol.xcore.xpix0.cs) - $lv_cs)
  let e4 = abs(v(xb.xcol.col) - $lv_col)
  let e5 = abs(v(xb.xcol.hs) - $lv_hs)
  let e6 = abs(v(out_s_b) - $lv_out)
  let pin_err = 1e3 * max(max(max(e1, e2), max(e3, e4)), max(e5, e6))
  echo "# pin errors, {$mode} (V): pd $&e1 g_sf $&e2 cs $&e3 col $&e4 hs $&e5 out_s $&e6"
  echo "pin_err_{$mode}_mv = $&pin_err"
  echo "# levels at S, {$mode}: pd $lv_pd g_sf $lv_g cs $lv_cs col $lv_col hs $lv_hs out_s $lv_out"
  echo "pd $lv_pd" > noise_{$mode}_par.txt
  * conversion factor: AC current into pd0
  ac lin 1 1e6 1e6
  let cvf = abs(v(out_s_b)) * 2 * pi * 1e6 * 1.602176634e-19
  let cvf_uv = cvf * 1e6
  echo "cvf_{$mode}_uv_per_e = $&cvf_uv"
  echo "cvf $&cvf" >> noise_{$mode}_par.txt
  * clamp node capacitance: AC current into g_sf alone
  alter @Iinj[acmag] = 0
  alter @Ig[acmag] = 1
  ac lin 1 1e6 1e6
  let c_clamp = 1 / (2 * pi * 1e6 * abs(v(xb.xcol.xcore.xpix0.g_sf)))
  echo "c_clamp $&c_clamp" >> noise_{$mode}_par.txt
  * gain from g_sf to out_s: AC on g_sf's pin at 100 Hz
  alter @Ig[acmag] = 0
  alter @Vpin_g[acmag] = 1
  ac lin 1 100 100
  let g_clamp = abs(v(out_s_b))
  echo "g_clamp $&g_clamp" >> noise_{$mode}_par.txt
  * hold capacitance at hs (switch open) and the followers' gain; hr is hs's mirror image
  alter @Vpin_g[acmag] = 0
  alter @Ih[acmag] = 1
  ac lin 1 1e6 1e6
  let c_hs = 1 / (2 * pi * 1e6 * abs(v(hs_h)))
  echo "c_hs $&c_hs" >> noise_{$mode}_par.txt
  echo "c_hr $&c_hs" >> noise_{$mode}_par.txt
  alter @Ih[acmag] = 0
  alter @Vpin_h[acmag] = 1
  ac lin 1 100 100
  let g_hold = abs(v(out_s_h))
  echo "g_hold $&g_hold" >> noise_{$mode}_par.txt
  echo "dt $dtv" >> noise_{$mode}_par.txt
  alter @Vpin_h[acmag] = 0
  * Men: Ron from the impedance at sen at 1 MHz (Ron in parallel with Mcs's source, about 1/gm:
  * a few % under Ron, so 4kT/Ron comes out a little high), then the transfer to out_s
  alter @Imen[acmag] = 1
  ac lin 1 1e6 1e6
  let r_men = abs(v(xb.xcol.xcore.xpix0.sen))
  echo "r_men $&r_men" >> noise_{$mode}_par.txt
  ac dec 20 1e3 1e10
  let z_men = abs(v(out_s_b))
  wrdata noise_{$mode}_men.txt z_men
  alter @Imen[acmag] = 0
  alter @Iinj[acmag] = 1
  noise v(out_s_b) Iinj dec 20 1e3 1e10
  * the spectrum is the plot before the integrated one that noise leaves current
  setplot previous
  wrdata noise_{$mode}.txt onoise_spectrum
  setplot tran1
end
.endc
.end
