noise bench: input noise estimate, both modes
* .noise at the held instants plus kT/C; an estimate, not a periodic noise analysis.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include benches/lib/colbench.sp
.include build/timing/short.sp

* ---- options and parameters
.param vpd_pin=1.0 vg_pin=2.0 vh_pin=1.0 mode_b=0 clamp_b=0 shs_b=1
.csparam t_fast={tb_fast0+2*tb_rf} t_slow={tb_slow0+2*tb_rs} rf={tb_rf} rs={tb_rs}

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}

* ---- circuit and loads
* A: the column in operation
Xt s_rst s_clamp s_csen s_rsel s_bias_en s_shs s_shr s_mode sample_s sample_r 0 seqpwl
Xd s_rst s_clamp s_csen s_rsel s_bias_en s_shs s_shr s_mode
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18
Xcore_a a_pd0 a_pd1 a_pd2 a_pd3 a_col a_rst a_rstb a_clamp a_csen a_rsel a_ibias a_bias_en a_bias_enb
+ a_mode a_modeb a_shs a_shsb a_shr a_shrb a_hs a_hr a_vbp a_vrst a_vclamp vdd 0 core
Xperi_a vdd vdd18 0 a_vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i a_out_s a_out_r
+ a_pd4 a_pd5 a_pd6 a_pd7 a_pd8 a_pd9 a_pd10 a_pd11 a_pd12 a_pd13 a_pd14 a_pd15
+ a_col a_rst a_rstb a_clamp a_csen a_rsel a_bias_en a_bias_enb a_mode a_modeb a_shs a_shsb a_shr a_shrb
+ a_hs a_hr a_vbp a_vrst periphery
Xenv_a vdd 0 a_vclamp a_ibias a_out_s a_out_r a_pd0 a_pd1 a_pd2 a_pd3 a_pd4 a_pd5 a_pd6 a_pd7
+ a_pd8 a_pd9 a_pd10 a_pd11 a_pd12 a_pd13 a_pd14 a_pd15 colenv

* B: the column held at the S instant (rsel, csen, bias_en, shs high), pd0 and g_sf pinned;
* held at the clamp's release instead (clamp high, shs low) for the clamp's own transfer
Vb_on b_on 0 {vdd18}
Vb_off b_off 0 0
Vb_mode b_mode_i 0 {mode_b*vdd18}
Vb_clamp b_clamp_i 0 {clamp_b*vdd18}
Vb_shs b_shs_i 0 {shs_b*vdd18}
Xcore_b b_pd0 b_pd1 b_pd2 b_pd3 b_col b_rst b_rstb b_clamp b_csen b_rsel b_ibias b_bias_en b_bias_enb
+ b_mode b_modeb b_shs b_shsb b_shr b_shrb b_hs b_hr b_vbp b_vrst b_vclamp vdd 0 core
Xperi_b vdd vdd18 0 b_vclamp b_off b_clamp_i b_on b_on b_on b_shs_i b_off b_mode_i b_out_s b_out_r
+ b_pd4 b_pd5 b_pd6 b_pd7 b_pd8 b_pd9 b_pd10 b_pd11 b_pd12 b_pd13 b_pd14 b_pd15
+ b_col b_rst b_rstb b_clamp b_csen b_rsel b_bias_en b_bias_enb b_mode b_modeb b_shs b_shsb b_shr b_shrb
+ b_hs b_hr b_vbp b_vrst periphery
Xenv_b vdd 0 b_vclamp b_ibias b_out_s b_out_r b_pd0 b_pd1 b_pd2 b_pd3 b_pd4 b_pd5 b_pd6 b_pd7
+ b_pd8 b_pd9 b_pd10 b_pd11 b_pd12 b_pd13 b_pd14 b_pd15 colenv
Rpin_pd b_pd0 n_vpd 1e9 noisy=0
Vpin_pd n_vpd 0 {vpd_pin}
Rpin_g xcore_b.xpix0.g_sf n_vg 1e9 noisy=0
Vpin_g n_vg 0 {vg_pin}

* B: AC injections (one at a time)
Iinj 0 b_pd0 dc 0 ac 1
Ig 0 xcore_b.xpix0.g_sf dc 0 ac 0
Ics 0 xcore_b.xpix0.cs dc 0 ac 0
Imen 0 xcore_b.xpix0.sen dc 0 ac 0

* H: sampling stage and followers alone, switches open, hold nodes pinned at col's level
Xh_ds n_col_h 0 vdd 0 vdd hs_h hr_h 0 dsstage
Vh_col n_col_h 0 {vh_pin}
Xh_buf hs_h hr_h out_s_h out_r_h b_vbp vdd 0 outbuf
Ch_s out_s_h 0 1p
Ch_r out_r_h 0 1p
Rpin_hs hs_h n_vh 1e9 noisy=0
Rpin_hr hr_h n_vh 1e9 noisy=0
Vpin_h n_vh 0 {vh_pin}
Ih 0 hs_h dc 0 ac 0

* ---- analysis and figures
.tran 0.1n {tb_end} 0 0.2n
.save v(a_pd0) v(xcore_a.xpix0.g_sf) v(xcore_a.xpix0.cs) v(a_col) v(a_hs) v(a_out_s)
+ v(a_shs) v(a_clamp) v(a_shr) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
foreach mb 0 1
  if $mb = 0
    set mode = fast
    let t_rd = t_fast
    let t_len = rf
  else
    set mode = slow
    let t_rd = t_slow
    let t_len = rs
  end
  setplot tran1
  * the read's instants: shs, clamp and shr falling at mid-supply
  let v_mid = v(vdd)[0] / 2
  set vm = $&v_mid
  meas tran t_s when v(a_shs)=$vm fall=1 td=$&t_rd
  meas tran t_c when v(a_clamp)=$vm fall=1 td=$&t_rd
  meas tran t_r when v(a_shr)=$vm fall=1 td=$&t_rd
  let t_at = t_s - 0.5e-9
  meas tran l_pd find v(a_pd0) at=$&t_at
  meas tran l_g find v(xcore_a.xpix0.g_sf) at=$&t_at
  meas tran l_cs find v(xcore_a.xpix0.cs) at=$&t_at
  meas tran l_col find v(a_col) at=$&t_at
  meas tran l_hs find v(a_hs) at=$&t_at
  meas tran l_out find v(a_out_s) at=$&t_at
  let t_at_c = t_c - 1e-9
  meas tran cl_pd find v(a_pd0) at=$&t_at_c
  meas tran cl_g find v(xcore_a.xpix0.g_sf) at=$&t_at_c
  meas tran cl_cs find v(xcore_a.xpix0.cs) at=$&t_at_c
  let i_s = t_s - t_rd
  let i_c = t_c - t_rd
  let i_r = t_r - t_rd
  * the transient's levels, kept as variables (vectors stay behind in the transient's plot)
  set lv_pd = $&l_pd
  set lv_g = $&l_g
  set lv_cs = $&l_cs
  set lv_col = $&l_col
  set lv_hs = $&l_hs
  set lv_out = $&l_out
  set lc_pd = $&cl_pd
  set lc_g = $&cl_g
  set lc_cs = $&cl_cs
  set par = noise_{$mode}_par.txt
  echo "t_s $&i_s" > $par
  echo "t_c $&i_c" >> $par
  echo "t_r $&i_r" >> $par
  echo "t_read $&t_len" >> $par
  echo "pd $lv_pd" >> $par
  alterparam vpd_pin = $lv_pd
  alterparam vg_pin = $lv_g
  alterparam vh_pin = $lv_col
  alterparam mode_b = $mb
  alterparam clamp_b = 0
  alterparam shs_b = 1
  reset
  save all
  op
  * correct the pins once for the leakage they carry (a linear error: one step removes it)
  let c_pd = 2 * $lv_pd - v(b_pd0)
  let c_g = 2 * $lv_g - v(xcore_b.xpix0.g_sf)
  set lv_pd_c = $&c_pd
  set lv_g_c = $&c_g
  alterparam vpd_pin = $lv_pd_c
  alterparam vg_pin = $lv_g_c
  reset
  save all
  op
  let e1 = abs(v(b_pd0) - $lv_pd)
  let e2 = abs(v(xcore_b.xpix0.g_sf) - $lv_g)
  let e3 = abs(v(xcore_b.xpix0.cs) - $lv_cs)
  let e4 = abs(v(b_col) - $lv_col)
  let e5 = abs(v(b_hs) - $lv_hs)
  let e6 = abs(v(b_out_s) - $lv_out)
  let pin_err = 1e3 * max(max(max(e1, e2), max(e3, e4)), max(e5, e6))
  set pe_s = $&pin_err
  echo "# pin errors at S, {$mode} (V): pd $&e1 g_sf $&e2 cs $&e3 col $&e4 hs $&e5 out_s $&e6"
  echo "# levels at S, {$mode}: pd $lv_pd g_sf $lv_g cs $lv_cs col $lv_col hs $lv_hs out_s $lv_out"

  * conversion factor: AC current into pd0 at 1 MHz, where pd0 is capacitive
  ac lin 1 1e6 1e6
  let cvf = abs(v(b_out_s)) * 2 * pi * 1e6 * 1.602176634e-19
  let cvf_uv = cvf * 1e6
  echo "cvf_{$mode}_uv_per_e = $&cvf_uv"
  echo "cvf $&cvf" >> $par

  * clamp node: capacitance and gain to out_s, from a current into g_sf above its pin's corner
  alter @Iinj[acmag] = 0
  alter @Ig[acmag] = 1
  ac lin 1 1e6 1e6
  let c_clamp = 1 / (2 * pi * 1e6 * abs(v(xcore_b.xpix0.g_sf)))
  let g_clamp = abs(v(b_out_s)) / abs(v(xcore_b.xpix0.g_sf))
  echo "c_clamp $&c_clamp" >> $par
  echo "g_clamp $&g_clamp" >> $par
  alter @Ig[acmag] = 0

  * hold node: capacitance and gain to out_s, from a current into hs above its pin's corner
  alter @Ih[acmag] = 1
  ac lin 1 1e6 1e6
  let c_hs = 1 / (2 * pi * 1e6 * abs(v(hs_h)))
  let g_hold = abs(v(out_s_h)) / abs(v(hs_h))
  echo "c_hs $&c_hs" >> $par
  echo "c_hr $&c_hs" >> $par
  echo "g_hold $&g_hold" >> $par
  alter @Ih[acmag] = 0

  * Men: Ron from the impedance at sen at 1 MHz, then what its current makes at cs
  alter @Imen[acmag] = 1
  ac lin 1 1e6 1e6
  let r_men = abs(v(xcore_b.xpix0.sen))
  echo "r_men $&r_men" >> $par
  ac dec 20 1e3 1e10
  let z_men = abs(v(xcore_b.xpix0.cs))
  wrdata noise_{$mode}_men.txt z_men
  alter @Imen[acmag] = 0

  * cs: coupling onto g_sf at 1 MHz, above the pins' corners
  alter @Ics[acmag] = 1
  ac lin 1 1e6 1e6
  let k_cap = abs(v(xcore_b.xpix0.g_sf)) / abs(v(xcore_b.xpix0.cs))
  set kc = $&k_cap

  * cs: impedance and transfer to out_s (Mcap, the follower, the bus and the hold network)
  ac dec 20 1e3 1e10
  let zb_re = real(v(xcore_b.xpix0.cs))
  let zb_im = imag(v(xcore_b.xpix0.cs))
  let tb_re = real(v(b_out_s))
  let tb_im = imag(v(b_out_s))
  wrdata noise_{$mode}_tb.txt zb_re zb_im tb_re tb_im
  alter @Ics[acmag] = 0

  * output noise, and the noise at cs (the devices ahead of the clamp)
  alter @Iinj[acmag] = 1
  noise v(b_out_s) Iinj dec 20 1e3 1e10
  setplot previous
  wrdata noise_{$mode}.txt onoise_spectrum
  noise v(xcore_b.xpix0.cs) Iinj dec 20 1e3 1e10
  setplot previous
  let cs_spectrum = onoise_spectrum
  wrdata noise_{$mode}_cs.txt cs_spectrum

  * C: the column at the clamp's release, pd pinned at its level there
  alterparam clamp_b = 1
  alterparam shs_b = 0
  alterparam vpd_pin = $lc_pd
  alterparam vg_pin = $lc_g
  reset
  save all
  op
  let c_pd = 2 * $lc_pd - v(b_pd0)
  set pc_pd = $&c_pd
  alterparam vpd_pin = $pc_pd
  reset
  save all
  op
  let e1 = abs(v(b_pd0) - $lc_pd)
  let e2 = abs(v(xcore_b.xpix0.g_sf) - $lc_g)
  let e3 = abs(v(xcore_b.xpix0.cs) - $lc_cs)
  * cs is not pinned: in the transient it still settles from the reset when the clamp opens
  let pin_err_c = 1e3 * max(e1, e2)
  echo "# pin errors at the clamp, {$mode} (V): pd $&e1 g_sf $&e2; cs, still settling, $&e3"
  echo "# levels at the clamp, {$mode}: pd $lc_pd g_sf $lc_g cs $lc_cs"
  let pin_err = max($pe_s, pin_err_c)
  echo "pin_err_{$mode}_mv = $&pin_err"

  * C: what the clamp holds when it opens, from a current into cs: Mcap's charge from g_sf's
  * side, as the cs level that gives it with g_sf floating (cs less g_sf over the coupling)
  alter @Iinj[acmag] = 0
  alter @Ics[acmag] = 1
  ac dec 20 1e3 1e10
  let held = v(xcore_b.xpix0.cs) - v(xcore_b.xpix0.g_sf) / $kc
  let tc_re = real(held)
  let tc_im = imag(held)
  wrdata noise_{$mode}_tc.txt tc_re tc_im
  alter @Ics[acmag] = 0
  setplot tran1
end
.endc
.end
