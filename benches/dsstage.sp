dsstage bench: double sampling (dsstage) and output followers (outbuf) as one hold network
* The two blocks are wired as in the column: col -> dsstage -> hs, hr -> outbuf -> out_s, out_r.
* Around them, the world the bench stands in for:
*  - col is driven the way the pixel drives it: a kit NMOS source follower (nfet_g5v0d10v5,
*    gate fed through 2 kOhm with 100 ps edges) into a kit NMOS current sink (40 uA fast, 15 uA
*    slow, mirrored from a bench current source), plus 0.3 pF of bus (15 idle pixels and wire,
*    estimate).
*  - vbp comes from a bench diode unit (pfet_g5v0d10v5 W/L 4/2, the colbias unit) fed by a
*    10 uA / 3.9 uA current source with 1 pF of line capacitance.
*  - shs, shsb, shr, shrb come at vdd through 2 kOhm with 100 ps edges (level-shifter outputs).
*  - each output drives 1 pF, plus 0.15 pF for its follower's n-well to substrate (estimate:
*    the kit has no n-well junction model here).
* Timing (architecture plan, section 2), per read of 5 phases T (T = 10 ns fast, 25 ns slow):
* shs high 0..2T, shr high 3T..4T, sample_s at 3T, sample_r at 5T. Before the first read both
* switches are on, so that the operating point has no floating hold node.
* Reads r0..r6 start at tk = t0 + 5T k. col sits at the reset level R except in the S part of r3
* (0 to 2.25T, where clamp would rise), where the follower gate is 0.2 V higher (about +150 mV on
* col): a 0 -> 150 mV -> 0 signal sequence on the S samples (findings F5, F10), R constant as the
* clamp makes it.
* In r5 the bench puts 10 fC on hs (at 2.2T) and on hr (at 4.2T), 0.1 ns current pulses, to read
* alpha and the read tau from the hold network's own response.
* A second, idle dsstage (X2, switches held on) takes a col staircase to show the input range the
* thick-oxide switches pass at this corner.
* Figures (mV, ns, uA; 'fast' and 'slow' per mode):
*  alpha_s, alpha_r: (hs_final - hs(ta))/(out_final - out(ta)) after the injection = Cgs/(Cs+Cgs)
*  hold_tau_fast_ns, hold_tau_slow_ns: (T/3)/ln(e(ta)/e(ta+T/3)), e = out_final - out
*  pedestal_s_mv, pedestal_r_mv: hold node at the end of its hold minus the steady col level
*    (r1, steady input; input-referred, the followers' gain is 0.99)
*  held_error_mv: worst of out_s at sample_s and out_r at sample_r of r4 against r2 (same input,
*    r4 follows the 150 mV read)
*  track_lag_mv: hs just before shs opens (r4, after the step down) minus col at 2.95T;
*    track_lag_r_mv: hr just before shr opens (r4) minus col at 4.95T (what is left, after the
*    1T window, of the switch's turn-on disturbance of col)
*  settle_fast_mv, settle_slow_mv: worst of out at the end of its read phase against its final
*    value: out_s at 3T against 4.95T (r3, r4); out_r at 5T against 7.95T (r4); out_r of r3 at 5T
*    against out_r of r2 at 5T (same input; r3's hold ends after r4's swing has moved vbp)
*  offset_mv: out_s - out_r at sample_r of r2 (equal inputs); with --samples N its spread is the
*    offset share of the two blocks (followers, source units, switches, capacitors)
*  h6_mv: vdd - max(out) - (Vdsat + 0.1 V), Vdsat of the source unit taken as its |Vgs| at the
*    mode's current minus |Vgs| of a bench twin at 100 nA x W/L (the plan's constant-current Vth)
*  idd_fast_ua, idd_slow_ua: outbuf supply current averaged over r2
*  vbp_kick_*_mv: largest excursion of vbp in r3..r4 from its level in r2 (output swings coupled
*    through the source units' gate-drain capacitance; finding F7)
*  sw_err_*_mv: X2's hs minus col 39 ns after a 100 mV step to 0.6, 1.2, 1.5, 1.8 V

.param tT = 10n
.param ib = 10u
.param isnk = 40u
.param t0 = {2*tT}
.param tr = 0.1n
* follower gate level at R (col 1.10 V tt, 1.00 V ss_cold, 1.18 V ff_hot), and the r3 step
.param vg0 = 2.2
.param vstep = 0.2
* injected charge for alpha and tau: 0.1 ns x 100 uA = 10 fC
.param iinj = 100u

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ---- supplies: the DUT's vdd apart, to read its current ----
vdut vdd_dut 0 {vdd}
vbb vdd_b 0 {vdd}

* ---- the network under test ----
x1 col shs shsb shr shrb hs hr 0 dsstage
x3 hs hr out_s out_r vbp vdd_dut 0 outbuf
cls out_s 0 1p
clr out_r 0 1p
* n-well of each follower to substrate, estimate (about 1300 um2 of well at 0.1 fF/um2)
cws out_s 0 0.15p
cwr out_r 0 0.15p

* ---- switch gates through 2 kOhm (level-shifter outputs), 100 ps edges ----
* shs: high until t0+2T, then low 3T, high 2T, period 5T
vshs shs_s 0 pulse({vdd} 0 {t0+2*tT} {tr} {tr} {3*tT-tr} {5*tT})
rshs shs_s shs 2k
vshsb shsb_s 0 pulse(0 {vdd} {t0+2*tT} {tr} {tr} {3*tT-tr} {5*tT})
rshsb shsb_s shsb 2k
* shr: high until t0-T, then low 4T, high T, period 5T
vshr shr_s 0 pulse({vdd} 0 {t0-tT} {tr} {tr} {4*tT-tr} {5*tT})
rshr shr_s shr 2k
vshrb shrb_s 0 pulse(0 {vdd} {t0-tT} {tr} {tr} {4*tT-tr} {5*tT})
rshrb shrb_s shrb 2k

* ---- col: pixel follower stand-in ----
vg g_s 0 pwl(0 {vg0} {t0+15*tT} {vg0} {t0+15*tT+tr} {vg0+vstep} {t0+17.25*tT} {vg0+vstep} {t0+17.25*tT+tr} {vg0})
rg g_s g 2k
* follower: W/L 10/0.5, gm + gmb about 0.5 mS at 40 uA (finding F10's figure)
xsf vdd_b g col 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* column sink: 1:1 mirror, W/L 4/2
xsk col nsk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xskd nsk nsk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
isk vdd_b nsk {isnk}
* bus: 15 idle pixels and wire, estimate
cbus col 0 0.3p

* ---- vbp: bench diode unit fed by the bias current with its 1 pF line ----
xdb vbp vbp vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
ibp vbp 0 {ib}
cbp vbp 0 1p
* twin unit at 100 nA x W/L = 200 nA (W/L 8/4 = 2): its |Vgs| stands for |Vth| in the Vdsat estimate
xdt vbt vbt vdd_b vdd_b sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
ibt vbt 0 200n

* ---- charge injection for alpha and tau (read r5) ----
iis 0 hs pwl(0 0 {t0+27.2*tT} 0 {t0+27.2*tT+0.01n} {iinj} {t0+27.2*tT+0.1n} {iinj} {t0+27.2*tT+0.11n} 0)
iir 0 hr pwl(0 0 {t0+29.2*tT} 0 {t0+29.2*tT+0.01n} {iinj} {t0+29.2*tT+0.1n} {iinj} {t0+29.2*tT+0.11n} 0)

* ---- input range of the switches: X2 with its switches on, col2 a staircase through 2 kOhm ----
x2 col2 sw2 sw2b sw2 sw2b hs2 hr2 0 dsstage
vsw2 sw2 0 {vdd}
vsw2b sw2b 0 0
vc2 col2_s 0 pwl(0 0.5 40n 0.5 40.1n 0.6 80n 0.6 80.1n 1.1 120n 1.1 120.1n 1.2 160n 1.2 160.1n 1.4 200n 1.4 200.1n 1.5 240n 1.5 240.1n 1.7 280n 1.7 280.1n 1.8)
rc2 col2_s col2 2k

.save v(col) v(hs) v(hr) v(out_s) v(out_r) v(vbp) v(vbt) v(vdd_b) i(vdut) v(col2) v(hs2)

.control
set num_threads=1
let vddv = 0
let h6min = 1
foreach mode 0 1
  if $mode = 1
    alterparam tT = 25n
    alterparam ib = 3.9u
    alterparam isnk = 15u
    reset
  end
  if $mode = 0
    let tt = 10e-9
  else
    let tt = 25e-9
  end
  let tz = 2*tt
  let tstop = tz + 33*tt
  tran 0.02n $&tstop 0 0.05n
  let vddv = v(vdd_b)[0]
  * read starts
  let r1 = tz + 5*tt
  let r2 = tz + 10*tt
  let r3 = tz + 15*tt
  let r4 = tz + 20*tt
  let r5 = tz + 25*tt
  let r6 = tz + 30*tt
  * -- pedestal (r1, steady input): held node against steady col, input-referred --
  let ta = r1 + 4.95*tt
  meas tran ps_a_$mode find v(hs) at=$&ta
  meas tran ps_b_$mode find v(col) at=$&ta
  let ta = r2 + 2.95*tt
  meas tran pr_a_$mode find v(hr) at=$&ta
  meas tran pr_b_$mode find v(col) at=$&ta
  let ped_s = 1000*(ps_a_$mode - ps_b_$mode)
  let ped_r = 1000*(pr_a_$mode - pr_b_$mode)
  * -- held error: r4 against r2 --
  let ta = r2 + 3*tt
  let tb = r4 + 3*tt
  meas tran hs2a_$mode find v(out_s) at=$&ta
  meas tran hs4a_$mode find v(out_s) at=$&tb
  let ta = r2 + 5*tt
  let tb = r4 + 5*tt
  meas tran hr2a_$mode find v(out_r) at=$&ta
  meas tran hr4a_$mode find v(out_r) at=$&tb
  let he_s = 1000*(hs4a_$mode - hs2a_$mode)
  let he_r = 1000*(hr4a_$mode - hr2a_$mode)
  let he = abs(he_s)
  if abs(he_r) > he
    let he = abs(he_r)
  end
  * -- offset at sample_r of_$mode r2 --
  let ta = r2 + 5*tt
  meas tran os_s_$mode find v(out_s) at=$&ta
  meas tran os_r_$mode find v(out_r) at=$&ta
  let offs = 1000*(os_s_$mode - os_r_$mode)
  * -- tracking lag at hold (r4, after the step down) --
  let ta = r4 + 1.99*tt
  let tb = r4 + 2.95*tt
  meas tran lg_h_$mode find v(hs) at=$&ta
  meas tran lg_c_$mode find v(col) at=$&tb
  let ta = r4 + 3.99*tt
  let tb = r4 + 4.95*tt
  meas tran lgr_h_$mode find v(hr) at=$&ta
  meas tran lgr_c_$mode find v(col) at=$&tb
  let lag_s = 1000*(lg_h_$mode - lg_c_$mode)
  let lag_r = 1000*(lgr_h_$mode - lgr_c_$mode)
  * col step seen at the bus (r3 against r2, at 1.99T)
  let ta = r2 + 1.99*tt
  let tb = r3 + 1.99*tt
  meas tran cs2_$mode find v(col) at=$&ta
  meas tran cs3_$mode find v(col) at=$&tb
  let colstep = 1000*(cs3_$mode - cs2_$mode)
  * -- settling at the end of_$mode each read phase against the end of_$mode the hold (r3, r4) --
  let st = 0
  let ta = r3 + 3*tt
  let tb = r3 + 4.95*tt
  meas tran s3a_$mode find v(out_s) at=$&ta
  meas tran s3b_$mode find v(out_s) at=$&tb
  let ta = r4 + 3*tt
  let tb = r4 + 4.95*tt
  meas tran s4a_$mode find v(out_s) at=$&ta
  meas tran s4b_$mode find v(out_s) at=$&tb
  * R of r3 against R of r2 at sample_r (same input): the end of r3's hold comes after r4's swing
  let ta = r3 + 5*tt
  let tb = r2 + 5*tt
  meas tran q3a_$mode find v(out_r) at=$&ta
  meas tran q3b_$mode find v(out_r) at=$&tb
  let ta = r4 + 5*tt
  let tb = r4 + 7.95*tt
  meas tran q4a_$mode find v(out_r) at=$&ta
  meas tran q4b_$mode find v(out_r) at=$&tb
  let e1 = 1000*abs(s3a_$mode - s3b_$mode)
  let e2 = 1000*abs(s4a_$mode - s4b_$mode)
  let e3 = 1000*abs(q3a_$mode - q3b_$mode)
  let e4 = 1000*abs(q4a_$mode - q4b_$mode)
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
  * -- alpha and read tau from the injected 10 fC (r5) --
  let ti = r5 + 2.2*tt + 0.1*tt
  let tj = ti + tt/3
  let tf = r5 + 4.95*tt
  meas tran ha_$mode find v(hs) at=$&ti
  meas tran hf_$mode find v(hs) at=$&tf
  meas tran oa_$mode find v(out_s) at=$&ti
  meas tran ob_$mode find v(out_s) at=$&tj
  meas tran of_$mode find v(out_s) at=$&tf
  let alpha_s = (hf_$mode - ha_$mode)/(of_$mode - oa_$mode)
  let tau_s = (tt/3)/ln((of_$mode - oa_$mode)/(of_$mode - ob_$mode))
  let ti = r5 + 4.2*tt + 0.1*tt
  let tf = r6 + 2.95*tt
  meas tran hra_$mode find v(hr) at=$&ti
  meas tran hrf_$mode find v(hr) at=$&tf
  meas tran ora_$mode find v(out_r) at=$&ti
  meas tran orf_$mode find v(out_r) at=$&tf
  let alpha_r = (hrf_$mode - hra_$mode)/(orf_$mode - ora_$mode)
  * -- vbp disturbance from the output swings (finding F7), r3 and r4 against r2 --
  let ta = r2 + 1.99*tt
  meas tran vk0_$mode find v(vbp) at=$&ta
  let ta = r3
  let tb = r5
  meas tran vkmax_$mode max v(vbp) from=$&ta to=$&tb
  meas tran vkmin_$mode min v(vbp) from=$&ta to=$&tb
  let vkick = 1000*(vkmax_$mode - vk0_$mode)
  if 1000*(vk0_$mode - vkmin_$mode) > vkick
    let vkick = 1000*(vk0_$mode - vkmin_$mode)
  end
  * -- H6 and supply current --
  let ta = r2
  let tb = r5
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
  let tb = r3
  meas tran idd_$mode avg i(vdut) from=$&ta to=$&tb
  let iddu = -1e6*idd_$mode
  if $mode = 0
    echo "alpha_s = $&alpha_s"
    echo "alpha_r = $&alpha_r"
    let tau_ns = tau_s*1e9
    echo "hold_tau_fast_ns = $&tau_ns"
    echo "pedestal_s_mv = $&ped_s"
    echo "pedestal_r_mv = $&ped_r"
    echo "held_error_mv = $&he"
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
    * -- input range of_$mode X2's switches (independent of_$mode the mode) --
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
    let tau_ns = tau_s*1e9
    echo "alpha_s_slow = $&alpha_s"
    echo "hold_tau_slow_ns = $&tau_ns"
    echo "pedestal_s_slow_mv = $&ped_s"
    echo "pedestal_r_slow_mv = $&ped_r"
    echo "held_error_slow_mv = $&he"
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
