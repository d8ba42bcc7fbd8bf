* pixel: all-NMOS clamped pixel with in-pixel amplification
.subckt pixel pd col rst rstb clamp csen rsel vrst vclamp vdd vss

* ---- reset (Mrst and its dummy share one pd strip)
* least width keeps pd light; L=1.5 so its turn-off charge takes back part of the dummy's
XMrst  pd    rst   vrst  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.69 nrs=0.69
* dummy on pd, gate rstb: rises only once Mrst is off, so the pedestal has one sign (C2)
XMdum  pd    rstb  pd    vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0.69 nrs=0.69

* ---- CS stage, 20 uA (set by vrst from the colbias replica)
* W/L 2/0.5: best gain over pd capacitance; its Miller share is a third of pd
XMcs   cs    pd    sen   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* native load on csen, L=3: gain 4.4..5.3, cs at 0.76..1.56 V; off with csen so cs holds
XMld   vdd   csen  cs    vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* enable, W 6: 6..8 mV drop at 20 uA
XMen   sen   csen  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483

* ---- coupling and clamp
* native, in inversion, about 24 fF against 5 fF on g_sf: coupling 0.78..0.81
XMcap  cs    g_sf  cs    vss sky130_fd_pr__nfet_05v0_nvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
* native, passes vclamp with its gate at vdd; W 1.5 keeps its Ron out of the cs tail
XMclamp g_sf clamp vclamp vss sky130_fd_pr__nfet_05v0_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193

* ---- follower and select, 60 uA fast / 15 uA slow from the column sink
* W 6: pulls col down after an over-range read within the S tracking window
XMsf   vdd   g_sf  ssf   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* as wide as Msf, in triode: its drop adds to the follower's Vgs (H5)
XMsel  col   rsel  ssf   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483

.ends pixel
