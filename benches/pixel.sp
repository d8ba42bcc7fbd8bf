pixel bench: pixel 0 of the core
* CVF at col, reset pedestal and order, cs tail, over-range, headroom H1..H5.

* ---- cells and records
.include cells/core.sp
.include cells/periphery.sp
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include build/timing/pixel.sp

* ---- options and parameters
.param qe=1.602176634e-19 tq={tb_f_shr+3n}
.csparam qe=1.602176634e-19

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}

* sequencer edges through the kit's buffers
Xt rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a sample_s sample_r 0 seqpwl
Xd rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18

* ---- circuit and loads
* the column: core at the top, the periphery around it as in cells/column.sp
Xcore pd0 pd1 pd2 pd3 col rst rstb clamp csen rsel ibias bias_en bias_enb mode modeb
+ shs shsb shr shrb hs hr vbp vrst vclamp vdd 0 core
Xperi vdd vdd18 0 vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ out_s out_r pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col rst rstb clamp csen rsel bias_en bias_enb mode modeb shs shsb shr shrb hs hr vbp vrst periphery
Xdac vclamp ibias vdd 0 biasdac
Cls out_s 0 1p
Clr out_r 0 1p

* sensors; charge on pd0 only
Xs0 pd0 0 sensor n1=2000 t1={tb_fast0+1*tb_rf+tq} n2=1000 t2={tb_fast0+2*tb_rf+tq}
+ n3=5000 t3={tb_fast0+3*tb_rf+tq}
Xs1 pd1 0 sensor
Xs2 pd2 0 sensor
Xs3 pd3 0 sensor
Xs4 pd4 0 sensor
Xs5 pd5 0 sensor
Xs6 pd6 0 sensor
Xs7 pd7 0 sensor
Xs8 pd8 0 sensor
Xs9 pd9 0 sensor
Xs10 pd10 0 sensor
Xs11 pd11 0 sensor
Xs12 pd12 0 sensor
Xs13 pd13 0 sensor
Xs14 pd14 0 sensor
Xs15 pd15 0 sensor

* probes, outside the circuit; each set in the operating point after the transient
* thresholds at 100 nA x W/L, source at the node's voltage: Mclamp at vclamp (P1), Mcap at cs at
* the clamp instant (P2) and at the 2000 e- S sample (P3), Mrst at vrst (P5), the dummy at pd (P7)
Vps1 ps1 0 DC 2
Ip1 0 pg1 DC {100n*0.42/0.9}
XP1 pg1 pg1 ps1 0 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
Vps2 ps2 0 DC 1
Ip2 0 pg2 DC {100n*5/1}
XP2 pg2 pg2 ps2 0 sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Vps3 ps3 0 DC 1
Ip3 0 pg3 DC {100n*5/1}
XP3 pg3 pg3 ps3 0 sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Vps5 ps5 0 DC 1
Ip5 0 pg5 DC {100n*0.42/1.5}
XP5 pg5 pg5 ps5 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
Vps7 ps7 0 DC 1
Ip7 0 pg7 DC {100n*0.42/0.5}
XP7 pg7 pg7 ps7 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* copies of Mcs with every terminal at the transient's voltages: its current and vdsat at the
* clamp instant (P4a) and at the 2000 e- S sample (P4b)
Vg4a g4a 0 DC 1
Vd4a d4a 0 DC 0.5
Vs4a s4a 0 DC 0
XP4a d4a g4a s4a 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vg4b g4b 0 DC 1
Vd4b d4b 0 DC 0.5
Vs4b s4b 0 DC 0
XP4b d4b g4b s4b 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* copy of sink leg A (gate on nbias) at the lowest leg drain sk, and copy of the sink's cascode
* (gate on vcas, source at sk) at the lowest drop sd - sk: their vdsat
Vg6 g6 0 DC 1
Vd6 d6 0 DC 1
XP6 d6 g6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=4 ad=3.567 as=3.567 pd=25.18 ps=25.18 nrd=0.0236 nrs=0.0236
Vg8 g8 0 DC 1.5
Vd8 d8 0 DC 1
Vs8 s8 0 DC 0.5
XP8 d8 g8 s8 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625

* reltol 1e-5: the zero reads' S less R carried integration error of up to 6 e- at 1e-3 and 1e-4
.options reltol=1e-5

* ---- analysis and figures
.tran 50p {tb_fast0+6*tb_rf} 0 50p
.save v(pd0) v(xcore.xpix0.cs) v(xcore.xpix0.g_sf) v(xcore.xpix0.sen) v(col) v(vrst) v(vclamp)
+ v(vdd) v(xcore.xbias.sd) v(xcore.xbias.sk) v(xcore.xbias.nbias) v(xcore.xbias.vcas) v(ibias) v(hs) v(hr) v(out_s) v(out_r) v(rst) v(rstb)
+ v(pg1) v(ps1) v(pg2) v(ps2) v(pg3) v(ps3) v(pg5) v(ps5) v(pg7) v(ps7) i(vd4a) i(vd4b)
+ @m.xp4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xp4b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xp6.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xp8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
set num_threads=1
run

* instants of reads 1..5
let t1 = tb_fast0 + tb_rf
let t2 = tb_fast0 + 2*tb_rf
let t3 = tb_fast0 + 3*tb_rf
let t4 = tb_fast0 + 4*tb_rf
let t5 = tb_fast0 + 5*tb_rf
let s1 = t1 + tb_f_shs - 0.1n
let s2 = t2 + tb_f_shs - 0.1n
let s3 = t3 + tb_f_shs - 0.1n
let s4 = t4 + tb_f_shs - 0.1n
let s5 = t5 + tb_f_shs - 0.1n
let c1 = t1 + tb_f_clamp - 0.1n
let c4 = t4 + tb_f_clamp - 0.1n
let b1 = t1 + tb_f_rst - 0.1n
let f1 = t1 + tb_f_rst
let r1 = t1 + tb_f_shr - 0.1n
let r2 = t2 + tb_f_shr - 0.1n
let r3 = t3 + tb_f_shr - 0.1n
let r4 = t4 + tb_f_shr - 0.1n
let r5 = t5 + tb_f_shr - 0.1n
let os1 = t1 + tb_f_shs + 9.9n
let os2 = t2 + tb_f_shs + 9.9n
let os5 = t5 + tb_f_shs + 9.9n
let or1 = t1 + tb_f_shr + 9.9n
let or2 = t2 + tb_f_shr + 9.9n
let or5 = t5 + tb_f_shr + 9.9n
* the cs tail: three points 0.5 ns apart, ending at the clamp instant
let k1 = t1 + tb_f_clamp - 1.1n
let k2 = t1 + tb_f_clamp - 0.6n
let k3 = t1 + tb_f_clamp - 0.1n

* levels at the instants
meas tran pd_c1 find v(pd0) at=$&c1
meas tran pd_r1 find v(pd0) at=$&r1
meas tran pd_s2 find v(pd0) at=$&s2
meas tran pd_c4 find v(pd0) at=$&c4
meas tran vrst_c1 find v(vrst) at=$&c1
meas tran cs_b1 find v(xcore.xpix0.cs) at=$&b1
meas tran cs_c1 find v(xcore.xpix0.cs) at=$&c1
meas tran cs_r1 find v(xcore.xpix0.cs) at=$&r1
meas tran cs_s2 find v(xcore.xpix0.cs) at=$&s2
meas tran cs_c4 find v(xcore.xpix0.cs) at=$&c4
meas tran sen_c1 find v(xcore.xpix0.sen) at=$&c1
meas tran sen_s2 find v(xcore.xpix0.sen) at=$&s2
meas tran g_c1 find v(xcore.xpix0.g_sf) at=$&c1
meas tran g_s1 find v(xcore.xpix0.g_sf) at=$&s1
meas tran g_r1 find v(xcore.xpix0.g_sf) at=$&r1
meas tran g_s2 find v(xcore.xpix0.g_sf) at=$&s2
meas tran g_r2 find v(xcore.xpix0.g_sf) at=$&r2
meas tran g_s3 find v(xcore.xpix0.g_sf) at=$&s3
meas tran g_r3 find v(xcore.xpix0.g_sf) at=$&r3
meas tran g_s5 find v(xcore.xpix0.g_sf) at=$&s5
meas tran g_r5 find v(xcore.xpix0.g_sf) at=$&r5
meas tran col_s1 find v(col) at=$&s1
meas tran col_r1 find v(col) at=$&r1
meas tran col_s2 find v(col) at=$&s2
meas tran col_r2 find v(col) at=$&r2
meas tran col_s3 find v(col) at=$&s3
meas tran col_r3 find v(col) at=$&r3
meas tran col_s4 find v(col) at=$&s4
meas tran col_r4 find v(col) at=$&r4
meas tran col_s5 find v(col) at=$&s5
meas tran col_r5 find v(col) at=$&r5
meas tran hs1 find v(hs) at=$&s1
meas tran hr1 find v(hr) at=$&r1
meas tran hs2 find v(hs) at=$&s2
meas tran hr2 find v(hr) at=$&r2
meas tran out_s1 find v(out_s) at=$&os1
meas tran out_r1 find v(out_r) at=$&or1
meas tran out_s2 find v(out_s) at=$&os2
meas tran out_r2 find v(out_r) at=$&or2
meas tran out_s5 find v(out_s) at=$&os5
meas tran out_r5 find v(out_r) at=$&or5
meas tran sd_s1 find v(xcore.xbias.sd) at=$&s1
meas tran sd_r1 find v(xcore.xbias.sd) at=$&r1
meas tran sd_s2 find v(xcore.xbias.sd) at=$&s2
meas tran sd_r2 find v(xcore.xbias.sd) at=$&r2
meas tran sk_s1 find v(xcore.xbias.sk) at=$&s1
meas tran sk_r1 find v(xcore.xbias.sk) at=$&r1
meas tran sk_s2 find v(xcore.xbias.sk) at=$&s2
meas tran sk_r2 find v(xcore.xbias.sk) at=$&r2
meas tran vcas_c1 find v(xcore.xbias.vcas) at=$&c1
meas tran vcl_c1 find v(vclamp) at=$&c1
meas tran vdd_c1 find v(vdd) at=$&c1
meas tran nb_c1 find v(xcore.xbias.nbias) at=$&c1
meas tran ck1 find v(xcore.xpix0.cs) at=$&k1
meas tran ck2 find v(xcore.xpix0.cs) at=$&k2
meas tran ck3 find v(xcore.xpix0.cs) at=$&k3
let cs63 = cs_b1 + 0.632*(cs_c1 - cs_b1)
meas tran t63 when v(xcore.xpix0.cs)=$&cs63 td=$&f1 cross=1

* figures of the transient
let pd_minus_vrst_mv = 1000*(pd_c1 - vrst_c1)
let dpd = pd_r1 - pd_s2
let pd_cap_ff = 2000*qe/dpd*1e15
let cs_gain = (cs_s2 - cs_r1)/dpd
let coupling = (g_s2 - g_r1)/(cs_s2 - cs_r1)
let follower_gain = (col_s2 - col_r1)/(g_s2 - g_r1)
let col_uv_per_e = 1e6*((col_s2 - col_r2) - (col_s1 - col_r1))/2000
let held_uv_per_e = 1e6*((hs2 - hr2) - (hs1 - hr1))/2000
let out_uv_per_e = 1e6*((out_s2 - out_r2) - (out_s1 - out_r1))/2000
let after_col = out_uv_per_e/col_uv_per_e
* midpoint nonlinearity: the 1000 e- read against the line through 0 and 2000 e-, in % of full
* scale, on g_sf (the chain before the follower) and on col (S - R)
let gz = g_s1 - g_r1
let gf = g_s2 - g_r2
let gm1 = g_s3 - g_r3
let inl_mid_gsf_pct = 100*((gm1 - gz) - 0.5*(gf - gz))/(gf - gz)
let cz = col_s1 - col_r1
let cf = col_s2 - col_r2
let cm1 = col_s3 - col_r3
let inl_mid_col_pct = 100*((cm1 - cz) - 0.5*(cf - cz))/(cf - cz)
* over-range: the 0 e- read after 5000 e- against the reference 0 e- read, in electrons by this
* bench's own conversion factor at the outputs (the row), at col, and on g_sf (the front end's own
* share, without the bus); and what the over-range read left on pd and cs at its clamp instant
let over_zero_e = 1e6*((col_s5 - col_r5) - cz)/col_uv_per_e
let over_zero_out_e = 1e6*((out_s5 - out_r5) - (out_s1 - out_r1))/out_uv_per_e
let over_zero_gsf_e = 2000*((g_s5 - g_r5) - gz)/(gf - gz)
let over_pd_short_mv = 1000*(pd_c1 - pd_c4)
let over_cs_high_mv = 1000*(cs_c4 - cs_c1)
* the cs settling after rst falls: 63% time, the tail, and what is left between clamp and R
let tau_cs_ns = 1e9*(t63 - f1)
let tau_cs_tail_ns = 0.5/ln((ck1 - ck2)/(ck2 - ck3))
let cs_settle_mv = 1000*abs(cs_c1 - cs_r1)
print pd_minus_vrst_mv pd_cap_ff cs_gain coupling follower_gain col_uv_per_e held_uv_per_e out_uv_per_e after_col
print inl_mid_gsf_pct inl_mid_col_pct over_zero_e over_zero_out_e over_zero_gsf_e over_pd_short_mv over_cs_high_mv
print tau_cs_ns tau_cs_tail_ns cs_settle_mv
print pd_c1 vrst_c1 cs_c1 cs_s2 g_c1 g_s2 col_r1 col_s2 vcl_c1 nb_c1

* probes at the transient's node voltages
let skmin = min(min(sk_s1, sk_r1), min(sk_s2, sk_r2))
let dcmin = min(min(sd_s1 - sk_s1, sd_r1 - sk_r1), min(sd_s2 - sk_s2, sd_r2 - sk_r2))
alter vps1 dc = vcl_c1
alter vps2 dc = cs_c1
alter vps3 dc = cs_s2
alter vg4a dc = pd_c1
alter vd4a dc = cs_c1
alter vs4a dc = sen_c1
alter vg4b dc = pd_s2
alter vd4b dc = cs_s2
alter vs4b dc = sen_s2
alter vg6 dc = nb_c1
alter vd6 dc = skmin
alter vg8 dc = vcas_c1
alter vs8 dc = skmin
alter vd8 dc = skmin + dcmin
alter vps5 dc = vrst_c1
alter vps7 dc = pd_c1
set s_vdd = $&vdd_c1
set s_vcl = $&vcl_c1
set s_cs_c1 = $&cs_c1
set s_cs_s2 = $&cs_s2
set s_g_c1 = $&g_c1
set s_g_s2 = $&g_s2
set s_sen_c1 = $&sen_c1
set s_sen_s2 = $&sen_s2
set s_vrst = $&vrst_c1
set s_pd_c1 = $&pd_c1
set s_skmin = $&skmin
set s_dcmin = $&dcmin
set s_f1 = $&f1
op
let vth_clamp = v(pg1) - v(ps1)
let vth_cap_c = v(pg2) - v(ps2)
let vth_cap_s = v(pg3) - v(ps3)
let vth_rst = v(pg5) - v(ps5)
let vth_dum = v(pg7) - v(ps7)
let vdsat_cs_c = @m.xp4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_cs_s = @m.xp4b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_sink = @m.xp6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_casc = @m.xp8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cs_current_ua = -1e6*i(vd4a)
let cs_current_s2_ua = -1e6*i(vd4b)
print vth_clamp vth_cap_c vth_cap_s vth_rst vth_dum vdsat_cs_c vdsat_cs_s vdsat_sink vdsat_casc
print cs_current_ua cs_current_s2_ua

* margins in mV (>= 0 passes), each beyond the plan's own margin
let h1_mv = 1000*(($s_vdd - $s_vcl) - vth_clamp - 0.25)
let h2c = ($s_g_c1 - $s_cs_c1) - vth_cap_c - 0.15
let h2s = ($s_g_s2 - $s_cs_s2) - vth_cap_s - 0.15
let h2_mv = 1000*min(h2c, h2s)
let h3c = ($s_cs_c1 - $s_sen_c1) - vdsat_cs_c - 0.05
let h3s = ($s_cs_s2 - $s_sen_s2) - vdsat_cs_s - 0.05
let h3_mv = 1000*min(h3c, h3s)
let h4_mv = 1000*(($s_vdd - $s_vrst) - vth_rst - 0.3)
* H5: the sink legs' drain sk and the cascode's drop sd - sk, each beyond its vdsat by 50 mV
let h5k = $s_skmin - vdsat_sink - 0.05
let h5c = $s_dcmin - vdsat_casc - 0.05
let h5_mv = 1000*min(h5k, h5c)
let h5_legs_mv = 1000*h5k
let h5_casc_mv = 1000*h5c
print h1_mv h2_mv h3_mv h4_mv h5_mv h5_legs_mv h5_casc_mv

* edge order at reset: rst below Mrst's threshold (vrst + Vth) before rstb reaches the
* dummy's (pd + Vth)
let rst_off = $s_vrst + vth_rst
let dum_on = $s_pd_c1 + vth_dum
set s_rst_off = $&rst_off
set s_dum_on = $&dum_on
setplot tran1
meas tran t_rst_off when v(rst)=$s_rst_off fall=1 td=$s_f1
meas tran t_dum_on when v(rstb)=$s_dum_on rise=1 td=$s_f1
let rstb_gap_ns = 1e9*(t_dum_on - t_rst_off)
print rstb_gap_ns
.endc
.end
