* dsstage: double sampling on MIM pairs
.subckt dsstage col shs shsb shr shrb hs hr vss

* S switch and its dummies
* W/L 4/0.5: minimum L for the least channel charge; Ron about 1 kOhm at col 1 V (tt, by hand)
XMS1  col shs hs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* hold-side dummy: half the switch width, same L, d = s = hs: takes back XMS1's half on hs
XMS2  hs shsb hs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* col-side dummy: half the switch width, d = s = col: gives back XMS1's turn-on draw on col
XMS3  col shsb col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Cs, two units, top plate (c0) on the hold node
* 8.5 x 28.5 um, 0.5 pF each: alpha with the follower gate near 0.55; narrow, so that Cs and Cr
* fit a 2 x 2 common-centroid array on one vss plate within a 20 um column
XCS1  hs vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=28.5
XCS2  hs vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=28.5

* R switch and its dummies: copies of the S ones, so that the S and R pedestals cancel
XMR1  col shr hr vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMR2  hr shrb hr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMR3  col shrb col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Cr: same as Cs
XCR1  hr vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=28.5
XCR2  hr vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=28.5
.ends dsstage
