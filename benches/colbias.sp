* colbias bench: column bias with its real loads, fast then slow mode
*
* Loads: col carries one pixel (its follower is the column's source; 0 e-, sensor on pd), an
* estimate of 50 fF of bus wire and the sampling stage estimate of the pixel bench (two nfet
* switches W/L 4/0.5 into 1.02 pF cap_mim_m3_1 each, about 0.3 pF cap_mim_m3_1 for the follower
* gates).
* vbp carries 9 + 9 PMOS source units as outbuf's (pfet W/L 8/4, separate instances) feeding two
* PMOS followers (pfet W/L 40/1, a bench model of outbuf) into 1 pF, whose gates step 100 mV at
* the sampling edges, and one more unit, the probe, with its drain held at 2.0 V: its current
* shows what vbp does to outbuf.
* The sink's gate disturbance is read the same way on a probe copy of sink leg A (nfet W/L 12/4,
* gate on nbias, drain held at 1.0 V).
* Sequence: twenty fast reads (T = 10 ns) from 5 ns; mode goes high (slow) at 1100 ns; 2 us of
* quiet (a frame at 125 ns a read, which the sequencer marks not valid); twenty slow reads
* (T = 25 ns) from 3100 ns. Control lines: 100 ps edges through 2 kOhm.
* Errors: at the S sample (shs falls), R sample (shr falls) and the read instants sample_s and
* sample_r of reads 19 and 20 of each mode, against the quiet value of the same mode (fast: the
* operating point at t = 0, before any edge; slow: just before the first slow read). Printed: the
* worst of the eight instants. vbp_err_pct is the error of vbp itself in % of vbp (the architecture
* plan, section 4: vbp within 0.1%); ibp_err_pct is the stricter one, the probe unit's current in % of its quiet current;
* sink_err_pct is the sink probe's current in % of its quiet current.

.include benches/lib/sensor.sp
.include benches/lib/bias.sp

vdd vdd 0 {vdd}
Vmcb vdd vddcb 0
Xcb col ibias bias_en bias_enb mode modeb vbp vrst vddcb 0 colbias
Xdac vclamp ibias vdd 0 biasdac

* ---- the pixel on col, with an ammeter on its col pin
Vmcol colp col 0
Xp0 pd0 colp rst rstb clamp csen rsel vrst vclamp vdd 0 pixel
Xs0 pd0 0 sensor

* ---- col load
Cwire col 0 50f
XSs col shs hs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XSr col shr hr 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XCs hs 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCr hr 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCgs hs 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCgr hr 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* ---- vbp load: 9 + 9 outbuf-like source units and the probe unit
XUs1 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs2 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs3 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs4 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs5 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs6 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs7 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs8 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUs9 os vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr1 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr2 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr3 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr4 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr5 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr6 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr7 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr8 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUr9 or vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XUp vp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
Vvp vp 0 DC 2.0
* the two output followers, as outbuf's (pfet in its own n-well tied to its source), into 1 pF;
* their gates step by 100 mV at the sampling edges (hs at shs falling, hr at shr falling, both modes),
* as the held samples do
XFs 0 gs os os sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
XFr 0 gr or or sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
Vgs gs_s gs_m PULSE(0.9 1.0 25n 0.1n 0.1n 24.9n 50n 20)
Vgs2 gs_m 0 PULSE(0 0.1 3150n 0.1n 0.1n 62.4n 125n 20)
Vgr gr_s gr_m PULSE(0.9 1.0 45n 0.1n 0.1n 24.9n 50n 20)
Vgr2 gr_m 0 PULSE(0 0.1 3200n 0.1n 0.1n 62.4n 125n 20)
Rgs gs_s gs 1k
Rgr gr_s gr 1k
Cos os 0 1p
Cor or 0 1p

* ---- sink gate probe: copy of leg A, gate on nbias (the ibias pin)
XKp kp ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242
Vkp kp 0 DC 1.0

* ---- control lines: fast pulses (3 reads) in series with slow pulses (3 reads), 2 kOhm source
Vfrsel rsel_s rsel_m PULSE(0 {vdd} 4.95n 0.1n 0.1n 42.4n 50n 20)
Vsrsel rsel_m 0 PULSE(0 {vdd} 3099.95n 0.1n 0.1n 102.4n 125n 20)
Vfcsen csen_s csen_m PULSE(0 {vdd} 4.95n 0.1n 0.1n 42.4n 50n 20)
Vscsen csen_m 0 PULSE(0 {vdd} 3099.95n 0.1n 0.1n 102.4n 125n 20)
Vfben ben_s ben_m PULSE(0 {vdd} 4.95n 0.1n 0.1n 42.4n 50n 20)
Vsben ben_m 0 PULSE(0 {vdd} 3099.95n 0.1n 0.1n 102.4n 125n 20)
Vfbenb benb_s benb_m PULSE({vdd} 0 4.95n 0.1n 0.1n 42.4n 50n 20)
Vsbenb benb_m 0 PULSE(0 {-vdd} 3099.95n 0.1n 0.1n 102.4n 125n 20)
Vfshs shs_s shs_m PULSE(0 {vdd} 4.95n 0.1n 0.1n 19.9n 50n 20)
Vsshs shs_m 0 PULSE(0 {vdd} 3099.95n 0.1n 0.1n 49.9n 125n 20)
Vfrst rst_s rst_m PULSE(0 {vdd} 27.45n 0.1n 0.1n 2.4n 50n 20)
Vsrst rst_m 0 PULSE(0 {vdd} 3152.45n 0.1n 0.1n 7.4n 125n 20)
Vfrstb rstb_s rstb_m PULSE({vdd} 0 27.45n 0.1n 0.1n 2.4n 50n 20)
Vsrstb rstb_m 0 PULSE(0 {-vdd} 3152.45n 0.1n 0.1n 7.4n 125n 20)
Vfclamp clamp_s clamp_m PULSE(0 {vdd} 27.45n 0.1n 0.1n 4.9n 50n 20)
Vsclamp clamp_m 0 PULSE(0 {vdd} 3152.45n 0.1n 0.1n 17.4n 125n 20)
Vfshr shr_s shr_m PULSE(0 {vdd} 34.95n 0.1n 0.1n 9.9n 50n 20)
Vsshr shr_m 0 PULSE(0 {vdd} 3174.95n 0.1n 0.1n 24.9n 125n 20)
Rrsel  rsel_s  rsel  2k
Rcsen  csen_s  csen  2k
Rben   ben_s   bias_en  2k
Rbenb  benb_s  bias_enb 2k
Rshs   shs_s   shs   2k
Rrst   rst_s   rst   2k
Rrstb  rstb_s  rstb  2k
Rclamp clamp_s clamp 2k
Rshr   shr_s   shr   2k
Vmode  mode_s  0 PWL(0 0 1099.95n 0 1100.05n {vdd})
Vmodeb modeb_s 0 PWL(0 {vdd} 1099.95n {vdd} 1100.05n 0)
Rmode  mode_s  mode  2k
Rmodeb modeb_s modeb 2k

.save v(vbp) v(vrst) v(ibias) v(col) i(vvp) i(vkp) i(vmcol) i(vmcb) v(xcb.sd)
.control
set num_threads=1
* 100 ps maximum step: with a free step the run stopped (timestep too small) at an output edge
tran 20p 5600n 0 100p
* quiet values
meas tran ip_qf find i(vvp) at=0
meas tran ik_qf find i(vkp) at=0
meas tran ip_qs find i(vvp) at=3099n
meas tran ik_qs find i(vkp) at=3099n
meas tran vbp_fast find v(vbp) at=0
meas tran vbp_slow find v(vbp) at=3099n
meas tran vrst_fast find v(vrst) at=0
meas tran vrst_slow find v(vrst) at=3099n
* column current (sink) with col settled on the bus alone, just before shr rises, read 20
meas tran isf find i(vmcol) at=984.9n
meas tran iss find i(vmcol) at=5424.9n
* instants of fast reads 19 and 20 (read k starts 5 + 50(k-1) ns): S +20, sample_s +30, R +40, sample_r +50
meas tran pf1 find i(vvp) at=924.9n
meas tran pf2 find i(vvp) at=934.9n
meas tran pf3 find i(vvp) at=944.9n
meas tran pf4 find i(vvp) at=954.9n
meas tran pf5 find i(vvp) at=974.9n
meas tran pf6 find i(vvp) at=984.9n
meas tran pf7 find i(vvp) at=994.9n
meas tran pf8 find i(vvp) at=1004.9n
meas tran kf1 find i(vkp) at=924.9n
meas tran kf2 find i(vkp) at=934.9n
meas tran kf3 find i(vkp) at=944.9n
meas tran kf4 find i(vkp) at=954.9n
meas tran kf5 find i(vkp) at=974.9n
meas tran kf6 find i(vkp) at=984.9n
meas tran kf7 find i(vkp) at=994.9n
meas tran kf8 find i(vkp) at=1004.9n
* slow reads 19 and 20 (read k starts 3100 + 125(k-1) ns): S +50, sample_s +75, R +100, sample_r +125
meas tran ps1 find i(vvp) at=5399.9n
meas tran ps2 find i(vvp) at=5424.9n
meas tran ps3 find i(vvp) at=5449.9n
meas tran ps4 find i(vvp) at=5474.9n
meas tran ps5 find i(vvp) at=5524.9n
meas tran ps6 find i(vvp) at=5549.9n
meas tran ps7 find i(vvp) at=5574.9n
meas tran ps8 find i(vvp) at=5599.9n
meas tran ks1 find i(vkp) at=5399.9n
meas tran ks2 find i(vkp) at=5424.9n
meas tran ks3 find i(vkp) at=5449.9n
meas tran ks4 find i(vkp) at=5474.9n
meas tran ks5 find i(vkp) at=5524.9n
meas tran ks6 find i(vkp) at=5549.9n
meas tran ks7 find i(vkp) at=5574.9n
meas tran ks8 find i(vkp) at=5599.9n
meas tran vf1 find v(vbp) at=924.9n
meas tran vf2 find v(vbp) at=934.9n
meas tran vf3 find v(vbp) at=944.9n
meas tran vf4 find v(vbp) at=954.9n
meas tran vf5 find v(vbp) at=974.9n
meas tran vf6 find v(vbp) at=984.9n
meas tran vf7 find v(vbp) at=994.9n
meas tran vf8 find v(vbp) at=1004.9n
meas tran vs1 find v(vbp) at=5399.9n
meas tran vs2 find v(vbp) at=5424.9n
meas tran vs3 find v(vbp) at=5449.9n
meas tran vs4 find v(vbp) at=5474.9n
meas tran vs5 find v(vbp) at=5524.9n
meas tran vs6 find v(vbp) at=5549.9n
meas tran vs7 find v(vbp) at=5574.9n
meas tran vs8 find v(vbp) at=5599.9n
* supply current of colbias, average over one read (fast read 20, slow read 20)
meas tran icb_f avg i(vmcb) from=955n to=1005n
meas tran icb_s avg i(vmcb) from=5475n to=5600n
let ef = vector(8)
let es = vector(8)
let kf = vector(8)
let ks = vector(8)
let ef[0] = abs(pf1/ip_qf - 1)
let ef[1] = abs(pf2/ip_qf - 1)
let ef[2] = abs(pf3/ip_qf - 1)
let ef[3] = abs(pf4/ip_qf - 1)
let ef[4] = abs(pf5/ip_qf - 1)
let ef[5] = abs(pf6/ip_qf - 1)
let ef[6] = abs(pf7/ip_qf - 1)
let ef[7] = abs(pf8/ip_qf - 1)
let es[0] = abs(ps1/ip_qs - 1)
let es[1] = abs(ps2/ip_qs - 1)
let es[2] = abs(ps3/ip_qs - 1)
let es[3] = abs(ps4/ip_qs - 1)
let es[4] = abs(ps5/ip_qs - 1)
let es[5] = abs(ps6/ip_qs - 1)
let es[6] = abs(ps7/ip_qs - 1)
let es[7] = abs(ps8/ip_qs - 1)
let kf[0] = abs(kf1/ik_qf - 1)
let kf[1] = abs(kf2/ik_qf - 1)
let kf[2] = abs(kf3/ik_qf - 1)
let kf[3] = abs(kf4/ik_qf - 1)
let kf[4] = abs(kf5/ik_qf - 1)
let kf[5] = abs(kf6/ik_qf - 1)
let kf[6] = abs(kf7/ik_qf - 1)
let kf[7] = abs(kf8/ik_qf - 1)
let ks[0] = abs(ks1/ik_qs - 1)
let ks[1] = abs(ks2/ik_qs - 1)
let ks[2] = abs(ks3/ik_qs - 1)
let ks[3] = abs(ks4/ik_qs - 1)
let ks[4] = abs(ks5/ik_qs - 1)
let ks[5] = abs(ks6/ik_qs - 1)
let ks[6] = abs(ks7/ik_qs - 1)
let ks[7] = abs(ks8/ik_qs - 1)
let vf = vector(8)
let vs = vector(8)
let vf[0] = abs(vf1/vbp_fast - 1)
let vf[1] = abs(vf2/vbp_fast - 1)
let vf[2] = abs(vf3/vbp_fast - 1)
let vf[3] = abs(vf4/vbp_fast - 1)
let vf[4] = abs(vf5/vbp_fast - 1)
let vf[5] = abs(vf6/vbp_fast - 1)
let vf[6] = abs(vf7/vbp_fast - 1)
let vf[7] = abs(vf8/vbp_fast - 1)
let vs[0] = abs(vs1/vbp_slow - 1)
let vs[1] = abs(vs2/vbp_slow - 1)
let vs[2] = abs(vs3/vbp_slow - 1)
let vs[3] = abs(vs4/vbp_slow - 1)
let vs[4] = abs(vs5/vbp_slow - 1)
let vs[5] = abs(vs6/vbp_slow - 1)
let vs[6] = abs(vs7/vbp_slow - 1)
let vs[7] = abs(vs8/vbp_slow - 1)
let vbp_err_fast_pct = 100*vecmax(vf)
let vbp_err_slow_pct = 100*vecmax(vs)
let ibp_err_fast_pct = 100*vecmax(ef)
let ibp_err_slow_pct = 100*vecmax(es)
let ibp_err_pct = max(ibp_err_fast_pct, ibp_err_slow_pct)
let sink_err_fast_pct = 100*vecmax(kf)
let sink_err_slow_pct = 100*vecmax(ks)
let vbp_err_pct = max(vbp_err_fast_pct, vbp_err_slow_pct)
let sink_err_pct = max(sink_err_fast_pct, sink_err_slow_pct)
let sink_fast_ua = 1e6*isf
let sink_slow_ua = 1e6*iss
let ivbp_fast_ua = 1e6*ip_qf
let ivbp_slow_ua = 1e6*ip_qs
let idd_fast_ua = 1e6*icb_f
let idd_slow_ua = 1e6*icb_s
print sink_fast_ua sink_slow_ua ivbp_fast_ua ivbp_slow_ua vbp_fast vbp_slow vrst_fast vrst_slow
print vbp_err_fast_pct vbp_err_slow_pct ibp_err_fast_pct ibp_err_slow_pct sink_err_fast_pct sink_err_slow_pct
print vbp_err_pct ibp_err_pct sink_err_pct
print idd_fast_ua idd_slow_ua
.endc
.end
