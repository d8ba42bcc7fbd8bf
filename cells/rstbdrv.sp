* rstbdrv: the reset dummy's line, made from the rst line
.subckt rstbdrv rst rstb vdd vss
* rstb is rst inverted, so the dummy turns on only after rst has fallen through the trip point,
* well under Mrst's turn-off at vrst + Vth (about 2 V): the dummy's charge then comes from pd alone,
* never from vrst through a half-open Mrst.
* NMOS W/L 1/0.5 against PMOS 1/0.5: the stronger NMOS pulls the trip point to 0.40..0.42 vdd
* (dc sweep of this cell at tt, ss and ff, -20 and 60 C, schematic)
XMP rstb rst vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMN rstb rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends rstbdrv
