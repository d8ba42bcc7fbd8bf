* periphery: the column outside the drawn core
.subckt periphery vdd vdd18 vss vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ out_s out_r pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col rst rstb clamp csen rsel bias_en bias_enb mode modeb shs shsb shr shrb hs hr vbp vrst

* twelve idle pixels on the bus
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

* output followers
Xbuf hs hr out_s out_r vbp vdd vss outbuf

* level shifters
Xls_rst rst_i rst rst_ob vdd18 vdd vss lvlshift
Xls_clamp clamp_i clamp clampb vdd18 vdd vss lvlshift
Xls_csen csen_i csen csenb vdd18 vdd vss lvlshift
Xls_rsel rsel_i rsel rselb vdd18 vdd vss lvlshift
Xls_bias bias_en_i bias_en bias_enb vdd18 vdd vss lvlshift
Xls_shs shs_i shs shsb vdd18 vdd vss lvlshift
Xls_shr shr_i shr shrb vdd18 vdd vss lvlshift
Xls_mode mode_i mode modeb vdd18 vdd vss lvlshift

* the reset dummy's line follows rst, not the shifter's outb
Xrstb rst rstb vdd vss rstbdrv

* wire estimate: col along twelve 25 um pixel pitches, ~300 um of met2
Cw_col col vss 36f
* wire estimate: vrst and vclamp along the same pixels
Cw_vrst vrst vss 36f
Cw_vclamp vclamp vss 36f
* wire estimate: pixel 0's row lines and the stage lines, ~150 um each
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
* wire estimate: vbp to the followers' sources, ~100 um; hs and hr to the followers
Cw_vbp vbp vss 12f
Cw_hs hs vss 6f
Cw_hr hr vss 6f
.ends periphery
