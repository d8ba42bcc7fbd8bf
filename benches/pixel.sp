* pixel bench: one active pixel with its sensor and column bias, 15 idle pixels, sampling load; fast mode
*
* Five fast-mode reads (T = 10 ns, read 50 ns) start at T0 = 5 ns: 5, 55, 105, 155, 205 ns. Reads 1
* and 2 set the operating point (the DC point leaves pd near 0 V); read 3's S sample sees 0 e-;
* 2000 e- are collected at 148 ns (after read 3's shr falls), so read 4's S sample sees 2000 e-;
* 1000 e- at 198 ns are read by read 5 (a midpoint for a first nonlinearity figure).
* Names below number the measured reads 2 (0 e-, bench read 3), 3 (2000 e-, bench read 4) and
* 4 (1000 e-, bench read 5); p1 is the instant before shr rises in bench read 2.
* Instants: S sample = shs falls (T0+20+50k), clamp = clamp falls (T0+27.5+50k; the sequencer now
* opens the clamp at 30 ns, 5 ns after rst: this bench keeps the earlier, harder edge), R sample = shr falls
* (T0+40+50k); each taken 0.1 ns before its edge. Small-signal ratios (pd capacitance, CS gain,
* coupling, follower gain) compare the 2000 e- S sample with the 0 e- read just before shr rises
* (T0+29.9 ns into the read, g_sf released and col settled on the bus alone), so sampling-capacitor
* charge sharing stays out.
* col_uv_per_e: (S - R) of the 2000 e- read less (S - R) of the 0 e- read, on col at the sample
* instants, over 2000 e-; held_uv_per_e: the same on the held sampling capacitors hs and hr.
* tau_cs_ns: time from rst falling to 63% of the cs step that the reset pedestal makes;
* tau_cs_tail_ns: the slower tail just before the clamp falls; cs_settle_mv: how far cs still moves
* between the clamp instant and the R sample (the residual when the clamp opens).
* CS current = I(vdd pin) - I(col pin) of the active pixel at the clamp instant (design point) and
* at the 2000 e- S sample.
* Col load: 15 idle pixels (row lines at vss), an estimate of 50 fF of bus wire, and the sampling
* stage estimated as two nfet switches (W/L 4/0.5, gates shs and shr) into a cap_mim_m3_1 of
* 22.4 um x 22.4 um each (1.02 pF, .ac at tt), with a 12.2 um x 12.2 um one (about 0.3 pF) standing
* for the output follower's gate.
* vbp carries colbias's own decoupling only here; outbuf's source units load it in the colbias bench.
* Control lines: 100 ps edges through 2 kOhm standing for the level shifter's output.
* inl_mid_*_pct: the 1000 e- read against the line through 0 and 2000 e-, in % of full scale (one
* point, not the linearity bench's fit).

.include benches/lib/sensor.sp
.include benches/lib/bias.sp

vdd vdd 0 {vdd}

* ---- the active pixel, with ammeters on its vdd and col pins (CS current = I(vdd) - I(col))
Vmpd vdd vddp 0
Vmcol colp col 0
Xp0 pd0 colp rst rstb clamp csen rsel vrst vclamp vddp 0 pixel
Xs0 pd0 0 sensor n1=2000 t1=148n n2=1000 t2=198n

* ---- idle pixels: row lines at vss
Xpx1 pd1 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs1 pd1 0 sensor
Xpx2 pd2 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs2 pd2 0 sensor
Xpx3 pd3 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs3 pd3 0 sensor
Xpx4 pd4 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs4 pd4 0 sensor
Xpx5 pd5 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs5 pd5 0 sensor
Xpx6 pd6 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs6 pd6 0 sensor
Xpx7 pd7 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs7 pd7 0 sensor
Xpx8 pd8 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs8 pd8 0 sensor
Xpx9 pd9 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs9 pd9 0 sensor
Xpx10 pd10 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs10 pd10 0 sensor
Xpx11 pd11 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs11 pd11 0 sensor
Xpx12 pd12 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs12 pd12 0 sensor
Xpx13 pd13 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs13 pd13 0 sensor
Xpx14 pd14 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs14 pd14 0 sensor
Xpx15 pd15 col 0 0 0 0 0 vrst vclamp vdd 0 pixel
Xs15 pd15 0 sensor

* ---- column bias and bias DAC
Xcb col ibias bias_en bias_enb mode modeb vbp vrst vdd 0 colbias
Xdac vclamp ibias vdd 0 biasdac

* ---- col load: wire estimate and sampling stage estimate
Cwire col 0 50f
XSs col shs hs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XSr col shr hr 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XCs hs 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCr hr 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCgs hs 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCgr hr 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* ---- control lines, fast mode, period 50 ns, 100 ps edges, 2 kOhm source
.param T0=5n
Vrsel  rsel_s  0 PULSE(0 {vdd} {T0-0.05n} 0.1n 0.1n 42.4n 50n)
Vcsen  csen_s  0 PULSE(0 {vdd} {T0-0.05n} 0.1n 0.1n 42.4n 50n)
Vben   ben_s   0 PULSE(0 {vdd} {T0-0.05n} 0.1n 0.1n 42.4n 50n)
Vbenb  benb_s  0 PULSE({vdd} 0 {T0-0.05n} 0.1n 0.1n 42.4n 50n)
Vshs   shs_s   0 PULSE(0 {vdd} {T0-0.05n} 0.1n 0.1n 19.9n 50n)
Vrst   rst_s   0 PULSE(0 {vdd} {T0+22.45n} 0.1n 0.1n 2.4n 50n)
Vrstb  rstb_s  0 PULSE({vdd} 0 {T0+22.45n} 0.1n 0.1n 2.4n 50n)
Vclamp clamp_s 0 PULSE(0 {vdd} {T0+22.45n} 0.1n 0.1n 4.9n 50n)
Vshr   shr_s   0 PULSE(0 {vdd} {T0+29.95n} 0.1n 0.1n 9.9n 50n)
Vmode  mode_s  0 DC 0
Vmodeb modeb_s 0 DC {vdd}
Rrsel  rsel_s  rsel  2k
Rcsen  csen_s  csen  2k
Rben   ben_s   bias_en  2k
Rbenb  benb_s  bias_enb 2k
Rshs   shs_s   shs   2k
Rrst   rst_s   rst   2k
Rrstb  rstb_s  rstb  2k
Rclamp clamp_s clamp 2k
Rshr   shr_s   shr   2k
Rmode  mode_s  mode  2k
Rmodeb modeb_s modeb 2k

* ---- probes (outside the circuit), run in an .op after the transient at its node voltages. Threshold
* probes: copies of Mclamp (P1), Mcap (P2 at the clamp instant, P3 at the 2000 e- S sample) and Mrst
* (P5), diode-connected at a constant current of 100 nA x W/L, source at the node's voltage.
* Saturation probes: copies of Mcs (P4a clamp instant, P4b S sample) and of sink leg A (P6) with
* all terminals at the transient's voltages; the model's vdsat is read from them. Body at vss.
* Margins (mV, >= 0 passes, each beyond the plan's own margin):
*  H1 = vdd - vclamp - Vth(Mclamp at vclamp) - 0.25
*  H2 = min over the clamp instant and the 2000 e- S sample of g_sf - cs - Vth(Mcap at cs) - 0.15
*  H3 = min over the clamp instant and the 2000 e- S sample of cs - V(sen) - Vdsat(Mcs) - 0.05
*  H4 = vdd - vrst - Vth(Mrst at vrst) - 0.3
*  H5 = lowest sink drain (sd) over the four sample instants - Vdsat(sink) - 0.05
*  H6 belongs to the outbuf bench.
Vps1 ps1 0 DC 2
Ip1 0 pg1 DC {100n*0.42/0.9}
XP1 pg1 pg1 ps1 0 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
Vps2 ps2 0 DC 1
Ip2 0 pg2 DC {100n*5/1}
XP2 pg2 pg2 ps2 0 sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Vps3 ps3 0 DC 1
Ip3 0 pg3 DC {100n*5/1}
XP3 pg3 pg3 ps3 0 sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Vg4a g4a 0 DC 1
Vd4a d4a 0 DC 0.5
Vs4a s4a 0 DC 0
XP4a d4a g4a s4a 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vg4b g4b 0 DC 1
Vd4b d4b 0 DC 0.5
Vs4b s4b 0 DC 0
XP4b d4b g4b s4b 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vps5 ps5 0 DC 1
Ip5 0 pg5 DC {100n*0.42/1}
XP5 pg5 pg5 ps5 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
Vg6 g6 0 DC 1
Vd6 d6 0 DC 1
XP6 d6 g6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242

.save v(pd0) v(xp0.cs) v(xp0.g_sf) v(xp0.sen) v(col) v(vrst) v(vclamp) v(vdd) v(xcb.sd) v(ibias) i(vmpd) i(vmcol) v(hs) v(hr) v(pg1) v(ps1) v(pg2) v(ps2) v(pg3) v(ps3) v(pg5) v(ps5) @m.xp4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xp4b.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xp6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.control
set num_threads=1
tran 10p 260n
* instants (s): S2, clamp2, R2, S3, clamp3, R3
meas tran pd_c2  find v(pd0) at=132.4n
meas tran pd_r2  find v(pd0) at=144.9n
meas tran pd_s3  find v(pd0) at=174.9n
meas tran vrst_c2 find v(vrst) at=132.4n
meas tran cs_rst2 find v(xp0.cs) at=129.9n
meas tran cs_c2  find v(xp0.cs) at=132.4n
meas tran cs_r2  find v(xp0.cs) at=144.9n
meas tran cs_s3  find v(xp0.cs) at=174.9n
meas tran g_c2   find v(xp0.g_sf) at=132.4n
meas tran g_p2   find v(xp0.g_sf) at=134.9n
meas tran cs_p2  find v(xp0.cs) at=134.9n
meas tran col_p2 find v(col) at=134.9n
meas tran pd_p2  find v(pd0) at=134.9n
meas tran g_s2   find v(xp0.g_sf) at=124.9n
meas tran g_p1   find v(xp0.g_sf) at=84.9n
meas tran g_p3   find v(xp0.g_sf) at=184.9n
meas tran g_s4   find v(xp0.g_sf) at=224.9n
meas tran col_s4 find v(col) at=224.9n
meas tran col_r4 find v(col) at=244.9n
meas tran hs2 find v(hs) at=129.9n
meas tran hr2 find v(hr) at=149.9n
meas tran hs3 find v(hs) at=179.9n
meas tran hr3 find v(hr) at=199.9n
meas tran g_r2   find v(xp0.g_sf) at=144.9n
meas tran g_s3   find v(xp0.g_sf) at=174.9n
meas tran sen_c2 find v(xp0.sen) at=132.4n
meas tran sen_s3 find v(xp0.sen) at=174.9n
meas tran col_s2 find v(col) at=124.9n
meas tran col_r2 find v(col) at=144.9n
meas tran col_s3 find v(col) at=174.9n
meas tran col_r3 find v(col) at=194.9n
meas tran sd_s2 find v(xcb.sd) at=124.9n
meas tran sd_r2 find v(xcb.sd) at=144.9n
meas tran sd_s3 find v(xcb.sd) at=174.9n
meas tran sd_r3 find v(xcb.sd) at=194.9n
meas tran vcl_c2 find v(vclamp) at=132.4n
meas tran vdd_c2 find v(vdd) at=132.4n
meas tran nb_c2 find v(ibias) at=132.4n
meas tran ivdd_c2 find i(vmpd) at=132.4n
meas tran icol_c2 find i(vmcol) at=132.4n
meas tran ivdd_s3 find i(vmpd) at=174.9n
meas tran icol_s3 find i(vmcol) at=174.9n
let cs63 = cs_rst2 + 0.632*(cs_c2 - cs_rst2)
meas tran t63 when v(xp0.cs)=cs63 td=130n cross=1
meas tran ct1 find v(xp0.cs) at=131.4n
meas tran ct2 find v(xp0.cs) at=131.9n
meas tran ct3 find v(xp0.cs) at=132.4n
let pedestal_mv = 1000*(vrst_c2 - pd_c2)
let dpd = pd_p2 - pd_s3
let pd_cap_ff = 2000*1.602177e-19/dpd*1e15
let cs_current_ua = 1e6*(ivdd_c2 - icol_c2)
let cs_current_s3_ua = 1e6*(ivdd_s3 - icol_s3)
let cs_gain = (cs_s3 - cs_p2)/dpd
let coupling = (g_s3 - g_p2)/(cs_s3 - cs_p2)
let follower_gain = (col_s3 - col_p2)/(g_s3 - g_p2)
let col_uv_per_e = 1e6*((col_s3 - col_r3) - (col_s2 - col_r2))/2000
let held_uv_per_e = 1e6*((hs3 - hr3) - (hs2 - hr2))/2000
* midpoint nonlinearity: 1000 e- against the line through 0 and 2000 e-, in % of full scale;
* on g_sf (the pixel's chain before the follower, no tracking) and on col (S - R)
let gz = g_s2 - g_p1
let gf = g_s3 - g_p2
let gm1 = g_s4 - g_p3
let inl_mid_gsf_pct = 100*((gm1 - gz) - 0.5*(gf - gz))/(gf - gz)
let cz = col_s2 - col_r2
let cf = col_s3 - col_r3
let cm1 = col_s4 - col_r4
let inl_mid_col_pct = 100*((cm1 - cz) - 0.5*(cf - cz))/(cf - cz)
let tau_cs_ns = 1e9*(t63 - 130n)
* slow tail of the cs settling, from three points 0.5 ns apart ending at the clamp instant
let tau_cs_tail_ns = 0.5/ln((ct1 - ct2)/(ct2 - ct3))
let cs_settle_mv = 1000*abs(cs_c2 - cs_r2)
print pedestal_mv pd_cap_ff cs_current_ua cs_current_s3_ua cs_gain coupling follower_gain col_uv_per_e held_uv_per_e tau_cs_ns cs_settle_mv
print inl_mid_gsf_pct inl_mid_col_pct tau_cs_tail_ns
print pd_c2 vrst_c2 cs_c2 cs_s3 g_r2 g_s3 col_r2 col_s3 sd_r2 vcl_c2 nb_c2
* ---- probes at the transient's node voltages
let sdmin = min(min(sd_s2, sd_r2), min(sd_s3, sd_r3))
alter vps1 dc = vcl_c2
alter vps2 dc = cs_c2
alter vps3 dc = cs_s3
alter vg4a dc = pd_c2
alter vd4a dc = cs_c2
alter vs4a dc = sen_c2
alter vg4b dc = pd_s3
alter vd4b dc = cs_s3
alter vs4b dc = sen_s3
alter vg6 dc = nb_c2
alter vd6 dc = sdmin
alter vps5 dc = vrst_c2
set s_vdd = $&vdd_c2
set s_vcl = $&vcl_c2
set s_cs_c2 = $&cs_c2
set s_cs_s3 = $&cs_s3
set s_g_c2 = $&g_c2
set s_g_s3 = $&g_s3
set s_pd_s3 = $&pd_s3
set s_pd_c2 = $&pd_c2
set s_sen_c2 = $&sen_c2
set s_sen_s3 = $&sen_s3
set s_vrst = $&vrst_c2
set s_nb = $&nb_c2
set s_sdmin = $&sdmin
op
let vth_clamp = v(pg1) - v(ps1)
let vth_cap_c = v(pg2) - v(ps2)
let vth_cap_s = v(pg3) - v(ps3)
let vdsat_cs_c = @m.xp4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_cs_s = @m.xp4b.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vth_rst = v(pg5) - v(ps5)
let vdsat_sink = @m.xp6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
print vth_clamp vth_cap_c vth_cap_s vth_rst vdsat_cs_c vdsat_cs_s vdsat_sink
* margins in mV (>= 0 passes); Vdsat from the model at the probe's bias
let h1_mv = 1000*(($s_vdd - $s_vcl) - vth_clamp - 0.25)
let h2c = ($s_g_c2 - $s_cs_c2) - vth_cap_c - 0.15
let h2s = ($s_g_s3 - $s_cs_s3) - vth_cap_s - 0.15
let h2_mv = 1000*min(h2c, h2s)
let h3s = ($s_cs_s3 - $s_sen_s3) - vdsat_cs_s - 0.05
let h3c = ($s_cs_c2 - $s_sen_c2) - vdsat_cs_c - 0.05
let h3_mv = 1000*min(h3s, h3c)
let h4_mv = 1000*(($s_vdd - $s_vrst) - vth_rst - 0.3)
let h5_mv = 1000*($s_sdmin - vdsat_sink - 0.05)
print h1_mv h2_mv h3_mv h4_mv h5_mv
echo "h6: left for the outbuf bench"
.endc
.end
