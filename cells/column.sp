* column: the top of latent-column (architecture plan, section 1): the core slice, twelve more
* pixels on the bus, the output followers and one level shifter per control line.
* Control inputs (*_i) are 1.8 V logic from the sequencer; the shifters make the 3.3 V lines and
* their complements. rstb is the rst shifter's outb. The mode line comes from the sequencer's
* registered mode (mode_q), so the bias changes only at a frame start.
* A level: decks .include cells/core.sp and cells/column.sp.
.subckt column vdd vdd18 vss ibias vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i
+ mode_i out_s out_r pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
Xcore pd0 pd1 pd2 pd3 col rst rstb clamp csen rsel ibias bias_en bias_enb mode modeb
+ shs shsb shr shrb hs hr vbp vrst vclamp vdd vss core
Xpix4 pd4 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix5 pd5 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix6 pd6 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix7 pd7 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix8 pd8 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix9 pd9 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix10 pd10 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix11 pd11 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix12 pd12 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix13 pd13 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix14 pd14 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix15 pd15 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xbuf hs hr out_s out_r vbp vdd vss outbuf
Xls_rst rst_i rst rstb vdd18 vdd vss lvlshift
Xls_clamp clamp_i clamp clampb vdd18 vdd vss lvlshift
Xls_csen csen_i csen csenb vdd18 vdd vss lvlshift
Xls_rsel rsel_i rsel rselb vdd18 vdd vss lvlshift
Xls_bias bias_en_i bias_en bias_enb vdd18 vdd vss lvlshift
Xls_shs shs_i shs shsb vdd18 vdd vss lvlshift
Xls_shr shr_i shr shrb vdd18 vdd vss lvlshift
Xls_mode mode_i mode modeb vdd18 vdd vss lvlshift
* wire estimate: col along twelve more 25 um pixel pitches (~300 um of metal 2 at ~0.12 fF/um)
Cw_col col vss 36f
* wire estimate: vrst and vclamp along the same twelve pixels
Cw_vrst vrst vss 36f
Cw_vclamp vclamp vss 36f
* wire estimate: the row lines of pixel 0 and the stage lines from the shifters (~150 um each)
Cw_rst rst vss 18f
Cw_rstb rstb vss 18f
Cw_clamp clamp vss 18f
Cw_csen csen vss 18f
Cw_rsel rsel vss 18f
Cw_bias bias_en vss 10f
Cw_biasb bias_enb vss 10f
Cw_shs shs vss 10f
Cw_shsb shsb vss 10f
Cw_shr shr vss 10f
Cw_shrb shrb vss 10f
Cw_mode mode vss 10f
Cw_modeb modeb vss 10f
* wire estimate: vbp from the bias to the followers' sources (~100 um), hs and hr to the followers
Cw_vbp vbp vss 12f
Cw_hs hs vss 6f
Cw_hr hr vss 6f
.ends column
