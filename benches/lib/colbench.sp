* colbench: the column as the system benches see it (not part of the IP).
* The IP's top (cells/column.sp) with what surrounds it on a chip: the bias DAC's vclamp and
* ibias (benches/lib/bias.sp), a collection diode on every pd (benches/lib/sensor.sp), and the
* chip's readout as 1 pF on each output. The 1.8 V control inputs come from the deck, already
* through sky130_fd_sc_hd buffers (seqdrive or lines18 of benches/lib/digital.sp). pd0 is a port
* so that a deck can inject its charge pattern there.
.subckt colbench vdd vdd18 vss rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ out_s out_r pd0
Xbias vclamp ibias vdd vss biasdac
Xcol vdd vdd18 vss ibias vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
Cls out_s vss 1p
Clr out_r vss 1p
Xs0 pd0 vss sensor
Xs1 pd1 vss sensor
Xs2 pd2 vss sensor
Xs3 pd3 vss sensor
Xs4 pd4 vss sensor
Xs5 pd5 vss sensor
Xs6 pd6 vss sensor
Xs7 pd7 vss sensor
Xs8 pd8 vss sensor
Xs9 pd9 vss sensor
Xs10 pd10 vss sensor
Xs11 pd11 vss sensor
Xs12 pd12 vss sensor
Xs13 pd13 vss sensor
Xs14 pd14 vss sensor
Xs15 pd15 vss sensor
.ends colbench
