* column: top of latent-column
.subckt column vdd vdd18 vss ibias vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i
+ mode_i out_s out_r pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
Xcore pd0 pd1 pd2 pd3 col rst rstb clamp csen rsel ibias bias_en bias_enb mode modeb
+ shs shsb shr shrb hs hr vbp vrst vclamp vdd vss core
Xperi vdd vdd18 vss vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ out_s out_r pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col rst rstb clamp csen rsel bias_en bias_enb mode modeb shs shsb shr shrb hs hr vbp vrst periphery
.ends column
