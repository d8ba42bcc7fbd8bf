* pixel: all-NMOS clamped pixel with in-pixel amplification
.subckt pixel pd col rst rstb clamp csen rsel vrst vclamp vdd vss

* reset
* Mrst and its dummy share one pd strip (half of it each)
* Mrst: least width keeps pd light; L=1.5 so that its own charge at turn-off takes back part of the
* dummy's, which comes wholly from pd
XMrst  pd    rst   vrst  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.69 nrs=0.69
* dummy, drain and source on pd, gate rstb: rstb rises only once Mrst is off (rstbdrv), so its
* whole channel charge comes from pd, which ends above vrst; colbias takes that into vrst
XMdum  pd    rstb  pd    vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.69 nrs=0.69

* CS stage, 20 uA (set by vrst from the colbias replica); figures from the pixel bench on the
* extracted core at the corners and crossings
* Mcs: the optimum of gain over pd capacitance; its drain overlap times (1 + gain) is a third of pd
XMcs   cs    pd    sen   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* Mld: native, so that cs sits at 0.76..1.56 V, where Mcs stays saturated at 3.0 V and 60 C and
* Mcap stays inverted at 3.6 V; L=3 sets the CS gain to 4.4..5.3
* Its gate is on csen, at vdd while the stage is enabled: with csen low the load is off too and cs
* holds its level, where a load on vdd would lift cs by about 1.7 V and g_sf above vdd every read.
XMld   vdd   csen  cs    vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Men: 6..8 mV drop at 20 uA, about 5% degeneration
XMen   sen   csen  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483

* coupling and clamp
* Mcap: native, in inversion, about 24 fF against about 5 fF on g_sf: coupling 0.78..0.81; a wider
* one slows cs (reset_tau_cs)
XMcap  cs    g_sf  cs    vss sky130_fd_pr__nfet_05v0_nvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
* Mclamp: native, so it passes vclamp with its gate at vdd; W=1.5 keeps its on-resistance out of
* the cs settling after reset
XMclamp g_sf clamp vclamp vss sky130_fd_pr__nfet_05v0_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193

* follower and select, 60 uA fast / 15 uA slow from the column sink
* Msf: W=6 pulls col down after an over-range read within the 40 ns S tracking window; each um
* more loads g_sf by its gate overlap and costs about 2% of coupling
XMsf   vdd   g_sf  ssf   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* Msel: as wide as Msf, in triode; its drop adds to the follower's Vgs (H5)
XMsel  col   rsel  ssf   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483

.ends pixel
