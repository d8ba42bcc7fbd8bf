* colbias: column bias
* ibias 10 uA into the pin; mode high = slow. Sizes in um; diffusion length 0.29 um.
.subckt colbias col ibias bias_en bias_enb mode modeb vbp vrst vdd vss

* ---- reference
* Rref, 2 x l=15 (about 32 kOhm): lifts the ibias pin above nbias by the sink's headroom (H5)
XRr1   ibias rr    vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRr2   rr    nbias vss   sky130_fd_pr__res_high_po w=0.35 l=15
* unit W/L 2/4 at 2.5 uA (gm/ID 6.0): long L for the legs' output resistance
XMn0   nbias nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
* nbias decoupling, about 4.5 pF gate: holds nbias against the legs' drain steps (F7)
XCnb   vss   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.00363 nrs=0.00363
* vcas filter, 4 x l=15 into 2 MIM 23.5 x 21 (tau about 0.1 us): the cascode's kick stays off ibias
XRf1   ibias rf1   vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRf2   rf1   rf2   vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRf3   rf2   rf3   vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRf4   rf3   vcas  vss   sky130_fd_pr__res_high_po w=0.35 l=15
XCf1   vcas  vss   sky130_fd_pr__cap_mim_m3_1 w=23.5 l=21
XCf2   vcas  vss   sky130_fd_pr__cap_mim_m3_1 w=23.5 l=21

* ---- column sink: 60 uA fast (24 units), 15 uA slow (6 units)
* leg A, 6 units, W 12.3: 2.5 % over 12 for its lower Vds (sk 0.35..0.42 V)
XMkA   sk    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=4 ad=3.567 as=3.567 pd=25.18 ps=25.18 nrd=0.0236 nrs=0.0236
* leg B, 18 units, W 37.8: 5 % over 36 for sk and its switch's drop; fast mode only
XMkB   sdb   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=37.8 l=4 ad=10.962 as=10.962 pd=76.18 ps=76.18 nrd=0.00767 nrs=0.00767
* leg B's switch, W/L 4/0.5: static within a frame
XMmB   sk    modeb sdb   vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* cascode, W/L 80/1: wide for a low Vgs (1.01 V at 60 uA), holds sk while sd steps (F7)
XMc    sd    vcas  sk    vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625
* steering switch, W/L 4/0.5: 34 mV drop at 40 uA
XMon   col   bias_en  sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* dump A, W/L 0.5/1.7: holds sd near the slow column level while bias_en is low
XMoff  vdd   bias_enb sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* dump B, W/L 0.9/1.4, fast mode only: with A, sd 0.96 V dumped against 0.88 V read (tt)
XMoffB vdd   bias_enb ydb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1.4 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0.322 nrs=0.322
* dump B's switch, W/L 2/0.5
XMmD   ydb   modeb    sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- vbp branch, unswitched: 3.9 uA always plus 6.1 uA fast
* 1.56 units for 3.9 uA
XMv1   vbp   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=3.12 l=4 ad=0.9048 as=0.9048 pd=6.82 ps=6.82 nrd=0.0929 nrs=0.0929
* 2.44 units for 6.1 uA, fast mode only
XMv2   v2    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=4.88 l=4 ad=1.415 as=1.415 pd=10.34 ps=10.34 nrd=0.0594 nrs=0.0594
* its switch, W/L 1/0.5
XMv2s  vbp   modeb v2    vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* diode, W/L 8/4: the outbuf sources' unit, large area for their share of the offset (F6)
XMpb   vbp   vbp   vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
* decoupling to vdd, about 5 pF: a 2 pF gate and four MIM 14.45 x 27.68 split to the column's width
XCvb   vdd   vbp   vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
XCvbm1 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68
XCvbm2 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68
XCvbm3 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68
XCvbm4 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68

* ---- vrst replica: 10 uA through a PMOS mirror
* 4 units, 10 uA
XMr    pr    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
* mirror, W/L 4/4: long channel for the match
XMpr0  pr    pr    vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMpr1  rg    pr    vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* Rped, l=1.1 (about 2.0 kOhm): vrst sits the reset pedestal below the replica's gate (C2)
XRped  rg    vrst  vss   sky130_fd_pr__res_high_po w=0.35 l=1.1
* half of Mcs 2/0.5 at half the current: rg sits where the pixel's Mcs carries 20 uA
XMcsr  vrst  rg    rs    vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* half of Men 6/0.5, gate at vdd as csen
XMenr  rs    vdd   vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
* decoupling, about 2.9 pF: a 10/10 gate and two MIM 25.2 x 26; holds vrst through the 2.5 ns reset
XCvr   vss   vrst  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XCvrm1 vrst  vss   sky130_fd_pr__cap_mim_m3_1 w=25.2 l=26
XCvrm2 vrst  vss   sky130_fd_pr__cap_mim_m3_1 w=25.2 l=26
.ends colbias
