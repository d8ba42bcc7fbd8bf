* colbench: the column with its bench surroundings

* surroundings: bias DAC, a collection diode on every pd, 1 pF readout load on each output
.subckt colenv vdd vss vclamp ibias out_s out_r pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10
+ pd11 pd12 pd13 pd14 pd15
Xbias vclamp ibias vdd vss biasdac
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
.ends colenv

* the IP's top in its surroundings; pd0 is a port for the deck's charge
.subckt colbench vdd vdd18 vss rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
+ out_s out_r pd0
Xcol vdd vdd18 vss ibias vclamp rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i out_s out_r
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
Xenv vdd vss vclamp ibias out_s out_r pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10
+ pd11 pd12 pd13 pd14 pd15 colenv
.ends colbench
