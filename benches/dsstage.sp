dsstage bench: hold network on the column bus
* alpha, pedestals, read tau, tracking lag and headroom of dsstage with outbuf.

* ---- cells and records
.include benches/lib/sensor.sp

* ---- options and parameters
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* mode 0 fast, 1 slow (the control block runs both)
.param mode = 0
.param tT = {mode > 0.5 ? 25n : 10n}
* P0 + P1, where Cs tracks col: the sequencer's 40 ns fast, 2T slow
.param tsh_fast = 40n
.param tsh_slow = 50n
.param tshf = {tsh_fast}
.param tshs = {tsh_slow}
.param tsh = {mode > 0.5 ? tshs : tshf}
* half-cycle gap of the 200 MHz clock (select falls this long after shr)
.param tgap = 2.5n
.param tread = {tsh + 3*tT}
.param t0 = {2*tT}
.param tr = 0.1n
* the pixel's g_sf: clamp level vdd x 2/3 (the bias DAC's vclamp), and the S step of read r3
.param vg0 = {vdd*2/3}
.param vstep = 0.2
* injected charge for alpha and tau: 0.1 ns x 100 uA = 10 fC
.param iinj = 100u
.csparam tT = {tT}
.csparam tsh = {tsh}
.csparam tread = {tread}
.csparam t0 = {t0}

* ---- supplies and drive
* supplies: outbuf's vdd apart, to read its current
vdut vdd_dut 0 {vdd}
vbb vdd_b 0 {vdd}

* control lines: level-shifter outputs through 2 kOhm, 100 ps edges
* shs high [0, tsh) of each read, both sample switches on before the first read
vshs shs_s 0 pulse({vdd} 0 {t0+tsh} {tr} {tr} {tread-tsh-tr} {tread})
rshs shs_s shs 2k
vshsb shsb_s 0 pulse(0 {vdd} {t0+tsh} {tr} {tr} {tread-tsh-tr} {tread})
rshsb shsb_s shsb 2k
* shr high [tsh+T, tsh+2T)
vshr shr_s 0 pulse({vdd} 0 {t0-tT} {tr} {tr} {tread-tT-tr} {tread})
rshr shr_s shr 2k
vshrb shrb_s 0 pulse(0 {vdd} {t0-tT} {tr} {tr} {tread-tT-tr} {tread})
rshrb shrb_s shrb 2k
* rsel and bias_en high [0, tsh+2T+tgap): col floats between reads, as in the column
vsel sel_s 0 pulse({vdd} 0 {t0-tT+tgap} {tr} {tr} {tT-tgap-tr} {tread})
rsel sel_s rsel 2k
rbias sel_s bias_en 2k
vselb selb_s 0 pulse(0 {vdd} {t0-tT+tgap} {tr} {tr} {tT-tgap-tr} {tread})
rbiasb selb_s bias_enb 2k
vmode mode_s 0 {mode*vdd}
rmode mode_s modep 2k
vmodeb modeb_s 0 {(1-mode)*vdd}
rmodeb modeb_s modebp 2k
* the active pixel's rst, clamp and csen stay high: pd sits at vrst, g_sf follows vclamp
von on_s 0 {vdd}
ron on_s on 2k

* ---- circuit and loads
* col: the active pixel, g_sf driven through its clamp
* vclamp steps up by vstep at the start of r3 and r4, and back where their clamp rises
vcl vcl_s 0 pwl(0 {vg0} {t0+3*tread} {vg0} {t0+3*tread+tr} {vg0+vstep}
+ {t0+3*tread+tsh+tgap} {vg0+vstep} {t0+3*tread+tsh+tgap+tr} {vg0}
+ {t0+4*tread} {vg0} {t0+4*tread+tr} {vg0+vstep}
+ {t0+4*tread+tsh+tgap} {vg0+vstep} {t0+4*tread+tsh+tgap+tr} {vg0})
rcl vcl_s vclamp 2k
xp0 pd0 col on 0 on on rsel vrst vclamp vdd_b 0 pixel
xs0 pd0 0 sensor

* col: the column bias (60 uA fast, 15 uA slow), ibias 10 uA with its 1 pF line
xbias col ibias bias_en bias_enb modep modebp vbp vrst vdd_b 0 colbias
iib vdd_b ibias 10u
cib ibias 0 1p

* col: fifteen idle pixels and the bus wire (core 18 fF, the rest 36 fF)
xp1 pd1 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp2 pd2 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp3 pd3 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp4 pd4 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp5 pd5 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp6 pd6 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp7 pd7 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp8 pd8 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp9 pd9 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp10 pd10 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp11 pd11 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp12 pd12 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp13 pd13 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp14 pd14 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xp15 pd15 col 0 0 0 0 0 vrst vclamp vdd_b 0 pixel
xs1 pd1 0 sensor
xs2 pd2 0 sensor
xs3 pd3 0 sensor
xs4 pd4 0 sensor
xs5 pd5 0 sensor
xs6 pd6 0 sensor
xs7 pd7 0 sensor
xs8 pd8 0 sensor
xs9 pd9 0 sensor
xs10 pd10 0 sensor
xs11 pd11 0 sensor
xs12 pd12 0 sensor
xs13 pd13 0 sensor
xs14 pd14 0 sensor
xs15 pd15 0 sensor
cwcol col 0 54f

* the network under test, with the column's wire estimates
x1 col shs shsb shr shrb hs hr 0 dsstage
x3 hs hr out_s out_r vbp vdd_dut 0 outbuf
cwhs hs 0 11f
cwhr hr 0 11f
cwvbp vbp 0 12f

* loads: the chip's readout, 1 pF each
cls out_s 0 1p
clr out_r 0 1p

* Vdsat estimate: a twin source unit at 100 nA x W/L
xdt vbt vbt vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
ibt vbt 0 200n

* charge injection for alpha and tau (read r6, after each hold begins)
iis 0 hs pwl(0 0 {t0+6*tread+tsh+0.2*tT} 0 {t0+6*tread+tsh+0.2*tT+0.01n} {iinj}
+ {t0+6*tread+tsh+0.2*tT+0.1n} {iinj} {t0+6*tread+tsh+0.2*tT+0.11n} 0)
iir 0 hr pwl(0 0 {t0+6*tread+tsh+2.2*tT} 0 {t0+6*tread+tsh+2.2*tT+0.01n} {iinj}
+ {t0+6*tread+tsh+2.2*tT+0.1n} {iinj} {t0+6*tread+tsh+2.2*tT+0.11n} 0)

* input range of the switches: x2 with its switches on, col2 a staircase through 2 kOhm
x2 col2 sw2 sw2b sw2 sw2b hs2 hr2 0 dsstage
vsw2 sw2 0 {vdd}
vsw2b sw2b 0 0
vc2 col2_s 0 pwl(0 0.5 40n 0.5 40.1n 0.6 80n 0.6 80.1n 1.1 120n 1.1 120.1n 1.2 160n 1.2 160.1n 1.4
+ 200n 1.4 200.1n 1.5 240n 1.5 240.1n 1.7 280n 1.7 280.1n 1.8)
rc2 col2_s col2 2k

* ---- analysis and figures
.save v(col) v(hs) v(hr) v(out_s) v(out_r) v(vbp) v(vbt) v(vdd_b) i(vdut) v(col2) v(hs2)

.control
set num_threads=1
let h6min = 1
foreach mode 0 1
  if $mode = 1
    alterparam mode = 1
    reset
  end
  let tph = tT
  let tw = tsh
  let tp = tread
  let tstop = t0 + 7*tp + tw + tph
  tran 0.02n $&tstop 0 0.05n
  let vddv = v(vdd_b)[0]
  * read starts; S input: r3 and r4 carry the step, the others the reset level
  let r1 = t0 + tp
  let r2 = t0 + 2*tp
  let r3 = t0 + 3*tp
  let r4 = t0 + 4*tp
  let r5 = t0 + 5*tp
  let r6 = t0 + 6*tp
  let r7 = t0 + 7*tp

  * pedestal: held node against the steady col while the pixel drives it (r1, r2: steady input)
  let ta = r1 + tw + 0.95*tph
  meas tran ps_a_$mode find v(hs) at=$&ta
  meas tran ps_b_$mode find v(col) at=$&ta
  let ta = r2 + tw + 0.95*tph
  meas tran pr_a_$mode find v(hr) at=$&ta
  meas tran pr_b_$mode find v(col) at=$&ta
  let ped_s = 1000*(ps_a_$mode - ps_b_$mode)
  let ped_r = 1000*(pr_a_$mode - pr_b_$mode)

  * held error at sample_s: the step up (r3 against r4, same input) and down (r5 against r2);
  * out_r at sample_r of r5 against r2
  let ta = r3 + tw + tph
  let tb = r4 + tw + tph
  meas tran hs3a_$mode find v(out_s) at=$&ta
  meas tran hs4a_$mode find v(out_s) at=$&tb
  let ta = r2 + tw + tph
  let tb = r5 + tw + tph
  meas tran hs2a_$mode find v(out_s) at=$&ta
  meas tran hs5a_$mode find v(out_s) at=$&tb
  let ta = r3
  let tb = r6
  meas tran hr2a_$mode find v(out_r) at=$&ta
  meas tran hr5a_$mode find v(out_r) at=$&tb
  let he_up = 1000*(hs3a_$mode - hs4a_$mode)
  let he_s = 1000*(hs5a_$mode - hs2a_$mode)
  let he_r = 1000*(hr5a_$mode - hr2a_$mode)
  let he = abs(he_s)
  if abs(he_up) > he
    let he = abs(he_up)
  end
  if abs(he_r) > he
    let he = abs(he_r)
  end

  * offset: out_s - out_r at sample_r of r2 (equal inputs)
  let ta = r3
  meas tran os_s_$mode find v(out_s) at=$&ta
  meas tran os_r_$mode find v(out_r) at=$&ta
  let offs = 1000*(os_s_$mode - os_r_$mode)

  * tracking lag: hs just before shs opens (r5, after the step down) against the settled col;
  * hr just before shr opens (r5) against the same settled col (the R level is the S level in r5)
  let ta = r5 + tw - 0.01*tph
  let tb = r5 + tw + 0.95*tph
  meas tran lg_h_$mode find v(hs) at=$&ta
  meas tran lg_c_$mode find v(col) at=$&tb
  let ta = r5 + tw + 1.99*tph
  let tb = r5 + tw + 0.95*tph
  meas tran lgr_h_$mode find v(hr) at=$&ta
  meas tran lgr_c_$mode find v(col) at=$&tb
  let lag_s = 1000*(lg_h_$mode - lg_c_$mode)
  let lag_r = 1000*(lgr_h_$mode - lgr_c_$mode)

  * col step of r3 against r2, at the end of tracking
  let ta = r2 + tw - 0.01*tph
  let tb = r3 + tw - 0.01*tph
  meas tran cs2_$mode find v(col) at=$&ta
  meas tran cs3_$mode find v(col) at=$&tb
  let colstep = 1000*(cs3_$mode - cs2_$mode)

  * read settling: out_s at sample_s against the end of its hold (r3, r5); out_r at sample_r
  * of r3 against r2 (same input), and of r5 against the end of its hold
  let ta = r3 + tw + tph
  let tb = r4 - 0.05*tph
  meas tran s3a_$mode find v(out_s) at=$&ta
  meas tran s3b_$mode find v(out_s) at=$&tb
  let ta = r5 + tw + tph
  let tb = r6 - 0.05*tph
  meas tran s5a_$mode find v(out_s) at=$&ta
  meas tran s5b_$mode find v(out_s) at=$&tb
  let ta = r4
  let tb = r3
  meas tran q3a_$mode find v(out_r) at=$&ta
  meas tran q3b_$mode find v(out_r) at=$&tb
  let ta = r6
  let tb = r6 + tw + 0.95*tph
  meas tran q5a_$mode find v(out_r) at=$&ta
  meas tran q5b_$mode find v(out_r) at=$&tb
  let e1 = 1000*abs(s3a_$mode - s3b_$mode)
  let e2 = 1000*abs(s5a_$mode - s5b_$mode)
  let e3 = 1000*abs(q3a_$mode - q3b_$mode)
  let e4 = 1000*abs(q5a_$mode - q5b_$mode)
  let st = e1
  if e2 > st
    let st = e2
  end
  if e3 > st
    let st = e3
  end
  if e4 > st
    let st = e4
  end

  * alpha = (hold node step)/(output step) after the 10 fC injection (r6); read tau from the output
  let ti = r6 + tw + 0.3*tph
  let tj = ti + tph/3
  let tf = r7 - 0.05*tph
  meas tran ha_$mode find v(hs) at=$&ti
  meas tran hf_$mode find v(hs) at=$&tf
  meas tran oa_$mode find v(out_s) at=$&ti
  meas tran ob_$mode find v(out_s) at=$&tj
  meas tran of_$mode find v(out_s) at=$&tf
  let alpha_s = (hf_$mode - ha_$mode)/(of_$mode - oa_$mode)
  let tau_s = (tph/3)/ln((of_$mode - oa_$mode)/(of_$mode - ob_$mode))
  let ti = r6 + tw + 2.3*tph
  let tf = r7 + tw + 0.95*tph
  meas tran hra_$mode find v(hr) at=$&ti
  meas tran hrf_$mode find v(hr) at=$&tf
  meas tran ora_$mode find v(out_r) at=$&ti
  meas tran orf_$mode find v(out_r) at=$&tf
  let alpha_r = (hrf_$mode - hra_$mode)/(orf_$mode - ora_$mode)

  * vbp disturbance: largest excursion in r3..r5 from its level in r2 (finding F7)
  let ta = r2 + tw - 0.01*tph
  meas tran vk0_$mode find v(vbp) at=$&ta
  let ta = r3
  let tb = r6
  meas tran vkmax_$mode max v(vbp) from=$&ta to=$&tb
  meas tran vkmin_$mode min v(vbp) from=$&ta to=$&tb
  let vkick = 1000*(vkmax_$mode - vk0_$mode)
  if 1000*(vk0_$mode - vkmin_$mode) > vkick
    let vkick = 1000*(vk0_$mode - vkmin_$mode)
  end

  * H6: vdd - max(out) - (Vdsat + 0.1 V); Vdsat = |Vgs| of a source unit less |Vgs| of its twin
  let ta = r2
  let tb = r6
  meas tran omax_s_$mode max v(out_s) from=$&ta to=$&tb
  meas tran omax_r_$mode max v(out_r) from=$&ta to=$&tb
  meas tran vbpv_$mode find v(vbp) at=$&tb
  meas tran vbtv_$mode find v(vbt) at=$&tb
  let omax = omax_s_$mode
  if omax_r_$mode > omax
    let omax = omax_r_$mode
  end
  let vdsat = 1000*(vbtv_$mode - vbpv_$mode)
  let h6 = 1000*(vddv - omax - 0.1) - vdsat

  * outbuf supply current over r2
  let tb = r3
  meas tran idd_$mode avg i(vdut) from=$&ta to=$&tb
  let iddu = -1e6*idd_$mode
  let tau_ns = tau_s*1e9

  if $mode = 0
    echo "alpha_s = $&alpha_s"
    echo "alpha_r = $&alpha_r"
    echo "hold_tau_fast_ns = $&tau_ns"
    echo "pedestal_s_mv = $&ped_s"
    echo "pedestal_r_mv = $&ped_r"
    echo "held_error_mv = $&he"
    echo "held_error_up_mv = $&he_up"
    echo "held_error_s_mv = $&he_s"
    echo "held_error_r_mv = $&he_r"
    echo "track_lag_mv = $&lag_s"
    echo "track_lag_r_mv = $&lag_r"
    echo "col_step_mv = $&colstep"
    echo "settle_fast_mv = $&st"
    echo "offset_mv = $&offs"
    echo "out_max_fast_v = $&omax"
    echo "vdsat_src_fast_mv = $&vdsat"
    echo "h6_fast_mv = $&h6"
    echo "idd_fast_ua = $&iddu"
    echo "vbp_kick_fast_mv = $&vkick"
    let h6min = h6

    * switch input range: x2's hold node against col2, 39 ns after each step
    meas tran c06 find v(col2) at=79n
    meas tran h06 find v(hs2) at=79n
    meas tran c12 find v(col2) at=159n
    meas tran h12 find v(hs2) at=159n
    meas tran c15 find v(col2) at=239n
    meas tran h15 find v(hs2) at=239n
    meas tran c18 find v(col2) at=319n
    meas tran h18 find v(hs2) at=319n
    let e06 = 1000*(h06 - c06)
    let e12 = 1000*(h12 - c12)
    let e15 = 1000*(h15 - c15)
    let e18 = 1000*(h18 - c18)
    echo "sw_err_0v6_mv = $&e06"
    echo "sw_err_1v2_mv = $&e12"
    echo "sw_err_1v5_mv = $&e15"
    echo "sw_err_1v8_mv = $&e18"
  else
    echo "alpha_s_slow = $&alpha_s"
    echo "hold_tau_slow_ns = $&tau_ns"
    echo "pedestal_s_slow_mv = $&ped_s"
    echo "pedestal_r_slow_mv = $&ped_r"
    echo "held_error_slow_mv = $&he"
    echo "held_error_up_slow_mv = $&he_up"
    echo "held_error_s_slow_mv = $&he_s"
    echo "track_lag_slow_mv = $&lag_s"
    echo "track_lag_r_slow_mv = $&lag_r"
    echo "settle_slow_mv = $&st"
    echo "offset_slow_mv = $&offs"
    echo "out_max_slow_v = $&omax"
    echo "vdsat_src_slow_mv = $&vdsat"
    echo "h6_slow_mv = $&h6"
    echo "idd_slow_ua = $&iddu"
    echo "vbp_kick_slow_mv = $&vkick"
    if h6 < h6min
      let h6min = h6
    end
    echo "h6_mv = $&h6min"
  end
end
.endc
.end
