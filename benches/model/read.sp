model bench: the column's read of the model bench's charge pattern, core extracted

* ---- includes (the script puts in signoff's header and netlist, and the run folder's charges)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/periphery.sp
.include $ROOT/benches/lib/sensor.sp
.include $ROOT/benches/lib/bias.sp
.include $ROOT/benches/lib/digital.sp
.include $ROOT/build/timing/model.sp
.include charges.sp

* ---- options
.options reltol=1e-3

* ---- supplies
Vdd vdd 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vdd18d vdd18d 0 {vdd18}

* ---- sequencer edges through the kit's buffers
Xt rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a sample_s sample_r 0 seqpwl
Xd rst_a clamp_a csen_a rsel_a bias_en_a shs_a shr_a mode_a
+ rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i vdd18d 0 lines18

* ---- the column: core at the top, so that pixel 0's extracted nets keep their names
Xcore pd0 pd1 pd2 pd3 col rst rstb clamp csen rsel ibias bias_en bias_enb mode modeb
+ shs shsb shr shrb hs hr vbp vrst vclamp vdd 0 core
Xperi vdd vdd18 0 vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ out_s out_r pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col rst rstb clamp csen rsel bias_en bias_enb mode modeb shs shsb shr shrb hs hr vbp vrst periphery
Xdac vclamp ibias vdd 0 biasdac
Cls out_s 0 1p
Clr out_r 0 1p

* ---- sensors; the pattern's charge on pd0 (charges.sp: Iq from qn, through Vq)
Xs0 pd0 0 sensor
Vq pd0 qn 0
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

* ---- analysis
.tran 0.1n {tb_end} 0 0.2n
.save v(pd0) v(xcore.xpix0_cs) v(xcore.xpix0_g_sf) v(col) v(hs) v(hr) v(out_s) v(out_r) i(Vq)

.control
set num_threads=1
run
let pd = v(pd0)
let cs = v(xcore.xpix0_cs)
let g_sf = v(xcore.xpix0_g_sf)
let i_q = i(Vq)
set wr_singlescale
set wr_vecnames
wrdata model_read.txt pd cs g_sf v(col) v(hs) v(hr) v(out_s) v(out_r) i_q
.endc
.end
