colbias bench: column bias under its loads
* Sink, vbp and probe-unit errors at the sampling and read instants, fast then slow mode.

* ---- cells and records
.include benches/lib/sensor.sp
.include benches/lib/bias.sp
.include benches/lib/digital.sp
.include build/timing/colbias.sp

* ---- options and parameters
.csparam vdd18c={vdd18}

* ---- supplies and drive
vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vmcb vdd vddcb 0

* sequencer edges through the kit's buffers and the level shifters; the mode line passes a
* 0 V source that the slow quiet point raises to vdd18
Xt rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_p sample_s sample_r 0 seqpwl
Vmq mode_a mode_p DC 0
Xd rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18 0 lines18
Xls_rst rst_i rst rst_ob vdd18 vdd 0 lvlshift
Xls_clamp clamp_i clamp clampb vdd18 vdd 0 lvlshift
Xls_csen csen_i csen csenb vdd18 vdd 0 lvlshift
Xls_rsel rsel_i rsel rselb vdd18 vdd 0 lvlshift
Xls_bias bias_en_i bias_en bias_enb vdd18 vdd 0 lvlshift
Xls_shs shs_i shs shsb vdd18 vdd 0 lvlshift
Xls_shr shr_i shr shrb vdd18 vdd 0 lvlshift
Xls_mode mode_i mode modeb vdd18 vdd 0 lvlshift
Xrstb rst rstb vdd 0 rstbdrv

* ---- circuit and loads
* the block, on its supply ammeter, and the bias DAC
Xcb col ibias bias_en bias_enb mode modeb vbp vrst vddcb 0 colbias
Xdac vclamp ibias vdd 0 biasdac

* the pixel on col, with an ammeter on its col pin
Vmcol colp col 0
Xp0 pd0 colp rst rstb clamp csen rsel vrst vclamp vdd 0 pixel
Xs0 pd0 0 sensor

* col load: bus wire and the sampling stage estimate
Cwire col 0 50f
XSs col shs hs 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XSr col shr hr 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XCs hs 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCr hr 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* vbp load: outbuf on the held samples, into 1 pF each, and the probe unit
Xob hs hr out_s out_r vbp vdd 0 outbuf
Cls out_s 0 1p
Clr out_r 0 1p
XUp vp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
Vvp vp 0 DC 2.0

* sink gate probe: copy of leg A, gate on nbias
XKp kp xcb.nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=4 ad=3.567 as=3.567 pd=25.18 ps=25.18 nrd=0.0236 nrs=0.0236
Vkp kp 0 DC 1.0

* ---- analysis and figures
* gear: trapezoidal integration rang on nbias after each bias_en edge and put 0.5% of false
* current into the sink probe (capacitive, through its gate-drain capacitance)
.options method=gear

.save v(vbp) v(vrst) v(ibias) v(col) i(vvp) i(vkp) i(vmcol) i(vmcb) v(xcb.sd) v(xcb.sk)
+ v(xcb.nbias) v(xcb.vcas) v(bias_en) v(shs) v(shr) v(mode)
.control
set num_threads=1
* 100 ps maximum step: with a free step the run stopped (timestep too small) at an output edge
tran 20p $&tb_end 0 100p
* quiet values of fast mode: the operating point at t = 0, every line low
meas tran ip_qf find i(vvp) at=0
meas tran ik_qf find i(vkp) at=0
meas tran vbp_fast find v(vbp) at=0
meas tran vrst_fast find v(vrst) at=0

* instants of reads 19 and 20 of each mode (k = 18, 19 from the mode's first read):
* S sample, out_s read instant, R sample, read end; each 0.1 ns before the sequencer's edge
let phf = tb_rf - tb_f_shr
let phs = tb_rs - tb_s_shr
let tf = vector(8)
let ts = vector(8)
let k = 0
while k < 2
  let a = tb_fast0 + (18 + k)*tb_rf - 0.1n
  let b = tb_slow0 + (18 + k)*tb_rs - 0.1n
  let tf[4*k] = a + tb_f_shs
  let tf[4*k+1] = a + tb_f_shs + phf
  let tf[4*k+2] = a + tb_f_shr
  let tf[4*k+3] = a + tb_rf
  let ts[4*k] = b + tb_s_shs
  let ts[4*k+1] = b + tb_s_shs + phs
  let ts[4*k+2] = b + tb_s_shr
  let ts[4*k+3] = b + tb_rs
  let k = k + 1
end
let pf = vector(8)
let kf = vector(8)
let vf = vector(8)
let ps = vector(8)
let ks = vector(8)
let vs = vector(8)
let j = 0
while j < 8
  let t = tf[j]
  meas tran mp find i(vvp) at=$&t
  meas tran mk find i(vkp) at=$&t
  meas tran mv find v(vbp) at=$&t
  let pf[j] = mp
  let kf[j] = mk
  let vf[j] = mv
  let t = ts[j]
  meas tran mp find i(vvp) at=$&t
  meas tran mk find i(vkp) at=$&t
  meas tran mv find v(vbp) at=$&t
  let ps[j] = mp
  let ks[j] = mk
  let vs[j] = mv
  let j = j + 1
end
* column current (sink) with the pixel clamped and the sampling switches open, read 20
let tcf = tb_fast0 + 19*tb_rf + tb_f_clamp - 0.1n
let tcs = tb_slow0 + 19*tb_rs + tb_s_clamp - 0.1n
meas tran isf find i(vmcol) at=$&tcf
meas tran iss find i(vmcol) at=$&tcs
* supply current of colbias, average over read 20 of each mode
let f0 = tb_fast0 + 19*tb_rf
let f1 = f0 + tb_rf
let s0 = tb_slow0 + 19*tb_rs
let s1 = s0 + tb_rs
meas tran icb_f avg i(vmcb) from=$&f0 to=$&f1
meas tran icb_s avg i(vmcb) from=$&s0 to=$&s1
* the sink's internal levels at fast read 20's R sample, for the headroom
let tr20 = tf[6]
meas tran sd_f find v(xcb.sd) at=$&tr20
meas tran sk_f find v(xcb.sk) at=$&tr20
meas tran vcas_f find v(xcb.vcas) at=$&tr20
meas tran nb_f find v(xcb.nbias) at=$&tr20
let tr20 = ts[6]
meas tran sd_s find v(xcb.sd) at=$&tr20
meas tran sk_s find v(xcb.sk) at=$&tr20
set tranplot = $curplot

* quiet values of slow mode: the operating point with the mode line high
alter vmq dc = $&vdd18c
op
set q_ip = $&i(vvp)
set q_ik = $&i(vkp)
set q_vbp = $&v(vbp)
set q_vrst = $&v(vrst)
setplot $tranplot
let ip_qs = $q_ip
let ik_qs = $q_ik
let vbp_slow = $q_vbp
let vrst_slow = $q_vrst

let ef = abs(pf/ip_qf - 1)
let es = abs(ps/ip_qs - 1)
let kef = abs(kf/ik_qf - 1)
let kes = abs(ks/ik_qs - 1)
let vef = abs(vf/vbp_fast - 1)
let ves = abs(vs/vbp_slow - 1)
let vbp_err_fast_pct = 100*vecmax(vef)
let vbp_err_slow_pct = 100*vecmax(ves)
let ibp_err_fast_pct = 100*vecmax(ef)
let ibp_err_slow_pct = 100*vecmax(es)
let ibp_err_pct = max(ibp_err_fast_pct, ibp_err_slow_pct)
let sink_err_fast_pct = 100*vecmax(kef)
let sink_err_slow_pct = 100*vecmax(kes)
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
print sd_f sk_f vcas_f nb_f sd_s sk_s
.endc
.end
