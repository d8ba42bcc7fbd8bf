lvlshift bench: the eight shifters under their loads
* Delays, skew, edges and rest current of each control line.

* ---- cells and records
.include benches/lib/digital.sp

* ---- supplies and drive
Vdd vdd 0 {vdd}
Vddls vddls 0 {vdd}
Vd18b vd18b 0 {vdd18}
Vd18ls vd18ls 0 {vdd18}
Vss vss 0 0

* the eight kit buffers on vdd18, as in the digital drive
Xbuf a_rst a_clamp a_csen a_rsel a_bias_en a_shs a_shr a_mode
+ in_rst in_clamp in_csen in_rsel in_bias_en in_shs in_shr in_mode vd18b vss lines18

* ---- circuit and loads: each line from its source through a buffer to its shifter and load
* rst
Vs_rst s_rst vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_rst s_rst a_rst 200
Xls_rst in_rst out_rst outb_rst vd18ls vddls vss lvlshift
XLrst_o0 vss out_rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
CWrst_o out_rst vss 100f
CWrst_ob outb_rst vss 5f
Xrstb out_rst rstb vdd vss rstbdrv
XLrstb0 vss rstb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
CWrstb rstb vss 100f
* clamp
Vs_clamp s_clamp vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_clamp s_clamp a_clamp 200
Xls_clamp in_clamp out_clamp outb_clamp vd18ls vddls vss lvlshift
XLclamp_o0 vss out_clamp vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
CWclamp_o out_clamp vss 100f
CWclamp_ob outb_clamp vss 5f
* csen
Vs_csen s_csen vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_csen s_csen a_csen 200
Xls_csen in_csen out_csen outb_csen vd18ls vddls vss lvlshift
XLcsen_o0 vss out_csen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
CWcsen_o out_csen vss 100f
CWcsen_ob outb_csen vss 5f
* rsel
Vs_rsel s_rsel vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_rsel s_rsel a_rsel 200
Xls_rsel in_rsel out_rsel outb_rsel vd18ls vddls vss lvlshift
XLrsel_o0 vss out_rsel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
CWrsel_o out_rsel vss 100f
CWrsel_ob outb_rsel vss 5f
* bias_en
Vs_bias_en s_bias_en vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_bias_en s_bias_en a_bias_en 200
Xls_bias_en in_bias_en out_bias_en outb_bias_en vd18ls vddls vss lvlshift
XLbias_en_o0 vss out_bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
CWbias_en_o out_bias_en vss 30f
XLbias_en_ob0 vss outb_bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XLbias_en_ob1 vss outb_bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
CWbias_en_ob outb_bias_en vss 30f
* shs
Vs_shs s_shs vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_shs s_shs a_shs 200
Xls_shs in_shs out_shs outb_shs vd18ls vddls vss lvlshift
XLshs_o0 vss out_shs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
CWshs_o out_shs vss 100f
XLshs_ob0 vss outb_shs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLshs_ob1 vss outb_shs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CWshs_ob outb_shs vss 30f
* shr
Vs_shr s_shr vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_shr s_shr a_shr 200
Xls_shr in_shr out_shr outb_shr vd18ls vddls vss lvlshift
XLshr_o0 vss out_shr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
CWshr_o out_shr vss 100f
XLshr_ob0 vss outb_shr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLshr_ob1 vss outb_shr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
CWshr_ob outb_shr vss 30f
* mode
Vs_mode s_mode vss PWL(0 0 5n 0 5.1n {vdd18} 15n {vdd18} 15.1n 0)
Rs_mode s_mode a_mode 200
Xls_mode in_mode out_mode outb_mode vd18ls vddls vss lvlshift
CWmode_o out_mode vss 30f
XLmode_ob0 vss outb_mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLmode_ob1 vss outb_mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLmode_ob2 vss outb_mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
CWmode_ob outb_mode vss 30f

* ---- analysis and figures
.save v(vdd) v(vd18ls) i(vddls) i(vd18ls)
+ v(in_rst) v(out_rst) v(outb_rst) v(in_clamp) v(out_clamp) v(outb_clamp)
+ v(in_csen) v(out_csen) v(outb_csen) v(in_rsel) v(out_rsel) v(outb_rsel)
+ v(in_bias_en) v(out_bias_en) v(outb_bias_en) v(in_shs) v(out_shs) v(outb_shs)
+ v(in_shr) v(out_shr) v(outb_shr) v(in_mode) v(out_mode) v(outb_mode) v(rstb)

.control
set num_threads=1
tran 2p 25n
meas tran v18 find v(vd18ls) at=1n
meas tran v33 find v(vdd) at=1n
let h18 = v18/2
let h33 = v33/2
let lo33 = 0.1*v33
let hi33 = 0.9*v33
let trise = 0
let tfall = 0
let dmax = 0
let dmin = 1
let skedge = 0
let slew = 0
let resterr = 0
* per-edge extremes: out rising (in rise), outb falling (in rise), out falling, outb rising
let e1max = 0
let e1min = 1
let e2max = 0
let e2min = 1
let e3max = 0
let e3min = 1
let e4max = 0
let e4min = 1
foreach ln rst clamp csen rsel bias_en shs shr mode
  let d1 = 1
  let d2 = 1
  let d3 = 1
  let d4 = 1
  meas tran d1 trig v(in_$ln) val=$&h18 rise=1 targ v(out_$ln) val=$&h33 rise=1
  meas tran d2 trig v(in_$ln) val=$&h18 rise=1 targ v(outb_$ln) val=$&h33 fall=1
  meas tran d3 trig v(in_$ln) val=$&h18 fall=1 targ v(out_$ln) val=$&h33 fall=1
  meas tran d4 trig v(in_$ln) val=$&h18 fall=1 targ v(outb_$ln) val=$&h33 rise=1
  echo "line $ln: out rise $&d1 outb fall $&d2 out fall $&d3 outb rise $&d4 (s)"
  if d1 > trise
    let trise = d1
  end
  if d4 > trise
    let trise = d4
  end
  if d2 > tfall
    let tfall = d2
  end
  if d3 > tfall
    let tfall = d3
  end
  let dl = vector(4)
  let dl[0] = d1
  let dl[1] = d2
  let dl[2] = d3
  let dl[3] = d4
  if maximum(dl) > dmax
    let dmax = maximum(dl)
  end
  if minimum(dl) < dmin
    let dmin = minimum(dl)
  end
  if d1 > e1max
    let e1max = d1
  end
  if d1 < e1min
    let e1min = d1
  end
  if d2 > e2max
    let e2max = d2
  end
  if d2 < e2min
    let e2min = d2
  end
  if d3 > e3max
    let e3max = d3
  end
  if d3 < e3min
    let e3min = d3
  end
  if d4 > e4max
    let e4max = d4
  end
  if d4 < e4min
    let e4min = d4
  end
  let s1 = 1
  let s2 = 1
  let s3 = 1
  let s4 = 1
  meas tran s1 trig v(out_$ln) val=$&lo33 rise=1 targ v(out_$ln) val=$&hi33 rise=1
  meas tran s2 trig v(out_$ln) val=$&hi33 fall=1 targ v(out_$ln) val=$&lo33 fall=1
  meas tran s3 trig v(outb_$ln) val=$&lo33 rise=1 targ v(outb_$ln) val=$&hi33 rise=1
  meas tran s4 trig v(outb_$ln) val=$&hi33 fall=1 targ v(outb_$ln) val=$&lo33 fall=1
  let sl = vector(4)
  let sl[0] = s1
  let sl[1] = s2
  let sl[2] = s3
  let sl[3] = s4
  if maximum(sl) > slew
    let slew = maximum(sl)
  end
* rest levels: low at 0+ and 24.9 ns, high at 14.9 ns (out); outb the opposite
  meas tran r0 find v(out_$ln) at=10p
  meas tran r1 find v(out_$ln) at=14.9n
  meas tran r2 find v(out_$ln) at=24.9n
  meas tran q0 find v(outb_$ln) at=10p
  meas tran q1 find v(outb_$ln) at=14.9n
  meas tran q2 find v(outb_$ln) at=24.9n
  let rl = vector(6)
  let rl[0] = abs(r0)
  let rl[1] = abs(v33 - r1)
  let rl[2] = abs(r2)
  let rl[3] = abs(v33 - q0)
  let rl[4] = abs(q1)
  let rl[5] = abs(v33 - q2)
  if maximum(rl) > resterr
    let resterr = maximum(rl)
  end
end
let ske = vector(4)
let ske[0] = e1max - e1min
let ske[1] = e2max - e2min
let ske[2] = e3max - e3min
let ske[3] = e4max - e4min
let itot = -i(vddls) - i(vd18ls)
meas tran ihi avg itot from=12n to=14.9n
meas tran ilo avg itot from=22n to=24.9n
let irest = ihi
if ilo > irest
  let irest = ilo
end
let t_rise_ns = trise*1e9
let t_fall_ns = tfall*1e9
let skew_ns = (dmax - dmin)*1e9
let skew_edge_ns = maximum(ske)*1e9
let slew_ns = slew*1e9
let i_rest_na = irest*1e9
let rest_err_mv = resterr*1e3
meas tran drstb trig v(out_rst) val=$&h33 fall=1 targ v(rstb) val=$&h33 rise=1
let rstb_delay_ns = drstb*1e9
print t_rise_ns t_fall_ns skew_ns skew_edge_ns slew_ns i_rest_na rest_err_mv rstb_delay_ns
.endc
.end
