* core: the drawn slice
* pixels 0..3, column bias, double sampling; only pixel 0 is read, rows 1..3 load the bus
.subckt core pd0 pd1 pd2 pd3 col rst rstb clamp csen rsel ibias bias_en bias_enb mode modeb
+ shs shsb shr shrb hs hr vbp vrst vclamp vdd vss
Xpix0 pd0 col rst rstb clamp csen rsel vrst vclamp vdd vss pixel
Xpix1 pd1 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix2 pd2 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xpix3 pd3 col vss vss vss vss vss vrst vclamp vdd vss pixel
Xbias col ibias bias_en bias_enb mode modeb vbp vrst vdd vss colbias
Xds col shs shsb shr shrb hs hr vss dsstage
.ends core
