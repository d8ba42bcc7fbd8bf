* outbuf: matched PMOS output followers
.subckt outbuf hs hr out_s out_r vbp vdd vss

* S follower, in its own n-well tied to out_s (no body effect)
* W/L 1000/1, 20 fingers: W L = 1000 um2 for the pair's offset; L = 1 keeps gm/ID near 18 at 90 uA
XMSF out_s hs vss out_s sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1011.6 nrd=0.00029 nrs=0.00029

* S source: nine separate copies of the colbias unit on vbp (90 uA fast, 35 uA slow)
* W/L 8/4: the units' current spread reaches the output as sigma_I/gm, so they get the area
XMSS1 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS2 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS3 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS4 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS5 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS6 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS7 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS8 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS9 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036

* R follower: a copy of the S follower, in its own n-well tied to out_r
XMRF out_r hr vss out_r sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1011.6 nrd=0.00029 nrs=0.00029

* R source: copies of the S source units
XMRS1 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS2 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS3 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS4 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS5 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS6 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS7 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS8 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS9 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036

* follower n-wells to the substrate, one each
* well 28.55 x 52.46 um: 26.1 x 50 um of diffusion (20 fingers at 1.29 um pitch) inside an n-tap
* ring 0.5 um wide at 0.4 um, the well 0.33 um past the ring
XDWS vss out_s sky130_fd_pr__model__parasitic__diode_pd2nw area=1497.7 perim=162.0
XDWR vss out_r sky130_fd_pr__model__parasitic__diode_pd2nw area=1497.7 perim=162.0
.ends outbuf
