* colbias: column bias
*
* ibias (10 uA from the bias DAC, flowing into the pin) passes a reference resistor into the diode
* Mn0, whose gate is nbias. From nbias:
*  - the column sink: legs A (15 uA) and B (45 uA, fast mode only, cut by modeb) whose gates never
*    move, under a cascode (gate vcas: the ibias pin's level through an RC filter) that holds their
*    drains (node sk) still. The cascode's drain sd is steered to col by bias_en, or by bias_enb
*    to dump followers from vdd that hold sd near the column level, so the sink current flows all
*    the time; col is left floating (held, not discharged) while bias_en is low (F7).
*  - vbp: the fixed diode unit (pfet W/L 8/4) on its own unswitched branch, 10 uA fast, 3.9 uA slow,
*    decoupled to vdd by a PMOS gate capacitor and a MIM capacitor (F7).
*  - vrst: a replica of the pixel's Mcs + Men at the pixel's current density (half widths at
*    10 uA = pixel at 20 uA), fed by a PMOS mirror, with a poly resistor that offsets vrst by the
*    reset pedestal, so pd settles after reset where Mcs carries 20 uA at every corner (F2, F3).
* mode high = slow (modeb low). Sizes in um (scale 1e-6); diffusion length 0.29 um. gm/ID figures
* from the kit tables build/gmid/*_CORNER.csv (Vds = 1 V).
* colbias bench (recorded edges, schematic, CI run and `make crossings` of 2026-12-23): sink 60.5 /
* 15.1 uA fast / slow at tt; worst sink current error at a sampling or read instant 0.010 / 0.019 /
* 0.013 % at tt / ss_cold / ff_hot, at most 0.042 % at the crossings (ss, 60 C, 3.0 V); supply
* current 36.3 / 26.6 uA (tt).
* vrst 1.029 / 1.122 / 0.943 V at tt / ss_cold / ff_hot (Rped l=1.1, pixel bench, extracted core).
.subckt colbias col ibias bias_en bias_enb mode modeb vbp vrst vdd vss

* ---- reference: unit is nfet W/L 2/4 at 2.5 uA (gm/ID 6.0, gm/gds 430, tt table, L=4); the long
* channel gives the legs their output resistance and keeps the unit out of weak inversion.
* The ibias pin sits 10 uA x Rref above nbias (the diode's gate): Rref, 2 x res_high_po l=15
* (about 32 kOhm, 0.32 V at tt), lifts the cascode's gate above nbias by the legs' headroom,
* shared between the legs and the cascode (H5 below)
XRr1   ibias rr    vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRr2   rr    nbias vss   sky130_fd_pr__res_high_po w=0.35 l=15
XMn0   nbias nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
* nbias decoupling, about 4.5 pF NMOS gate capacitor (W/L 80/20): holds nbias against what is left
* of the sink legs' drain steps (F7)
XCnb   vss   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.00363 nrs=0.00363
* cascode gate vcas: the ibias pin's level through an RC filter, 4 x res_high_po l=15 (about
* 64 kOhm) into 2 x cap_mim_m3_1 23.5 x 21 um (about 2 pF, sized to the column's width), tau about
* 0.1 us: the cascode's Cgd kick at each bias_en edge stays on vcas instead of reaching ibias
XRf1   ibias rf1   vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRf2   rf1   rf2   vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRf3   rf2   rf3   vss   sky130_fd_pr__res_high_po w=0.35 l=15
XRf4   rf3   vcas  vss   sky130_fd_pr__res_high_po w=0.35 l=15
XCf1   vcas  vss   sky130_fd_pr__cap_mim_m3_1 w=23.5 l=21
XCf2   vcas  vss   sky130_fd_pr__cap_mim_m3_1 w=23.5 l=21

* ---- column sink: 24 units = 60 uA (fast), 6 units = 15 uA (slow). Fast mode first had 40 uA: the
* column's settling against a 10x stretched read was 0.67 mV (limit 0.5); at 60 uA the follower's
* gm tracks col onto Cs in time: 0.48 mV (settling bench, tt, schematic), for 0.06 mW more
* leg A: 6 units, W 12.3: 2.5% over 12, as its drain sk (0.35..0.42 V) sits below the diode's
* Vds (1.10 V): 15.0 uA slow (colbias bench, tt)
XMkA   sk    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=4 ad=3.567 as=3.567 pd=25.18 ps=25.18 nrd=0.0236 nrs=0.0236
* leg B: 18 units, W 37.8: 5% over 36 for sk and its series switch's drop (59.8 uA with leg A,
* fast, tt); cut in slow mode by its series switch (gate modeb; static inside a frame)
XMkB   sdb   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=37.8 l=4 ad=10.962 as=10.962 pd=76.18 ps=76.18 nrd=0.00767 nrs=0.00767
XMmB   sk    modeb sdb   vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* cascode, W/L 80/1: wide for a low Vgs (1.01 V at 60 uA with body effect, tt), so sk = vcas - Vgs
* stays above the legs' vdsat; it holds sk still while sd steps at the bias_en edges. H5 (pixel
* bench, extracted core): legs 22.5 mV at worst (ss, low resistors, 60 C, 3.0 V), cascode
* 23.0 mV at worst (ss, 60 C, 3.0 V), each beyond the plan's 50 mV
XMc    sd    vcas  sk    vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625
* steering pair: XMon (W/L 4/0.5, 34 mV drop at 40 uA, tt) connects the sink to col;
* while bias_en is low the sink current flows instead from vdd through the dump followers (gate
* bias_enb), which hold sd near the column level (F7).
XMon   col   bias_en  sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* dump A, W/L 0.5/1.7: vdd - Vgs(15 uA, body effect) near the slow-mode column level (0.42 at
* the old level without the cascode)
XMoff  vdd   bias_enb sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* dump B, W/L 0.9/1.4, fast mode only (series switch below it, gate modeb, W/L 2/0.5): A+B hold sd
* near the fast-mode column level at 60 uA: sd 0.96 V dumped against 0.88 V while reading (fast,
* tt, colbias bench)
XMoffB vdd   bias_enb ydb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1.4 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0.322 nrs=0.322
XMmD   ydb   modeb    sd  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- vbp branch (unswitched): 3.9 uA always (W 3.12 = 1.56 units) plus 6.1 uA in fast mode (W 4.88).
* An outbuf-like unit reads 9.55 uA fast, 3.68 uA slow (colbias bench, tt; 2.0 V drain against the
* diode's 1.5 V): a few % under the nominal 10 and 3.9 uA, the same for all 18 units.
XMv1   vbp   nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=3.12 l=4 ad=0.9048 as=0.9048 pd=6.82 ps=6.82 nrd=0.0929 nrs=0.0929
XMv2   v2    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=4.88 l=4 ad=1.415 as=1.415 pd=10.34 ps=10.34 nrd=0.0594 nrs=0.0594
XMv2s  vbp   modeb v2    vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* the fixed bias unit shared with outbuf's 9+9 current sources: W/L 8/4, the same W/L as the
* first cut's 4/2 with four times the area, for the sources' share of the offset (finding F6)
XMpb   vbp   vbp   vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
* vbp decoupling to vdd, about 5 pF: a PMOS gate capacitor (W/L 40/20, about 2 pF, inverted with
* vdd - vbp about 1.4 V) beside four cap_mim_m3_1 units of 14.45 x 27.68 um (about 3.2 pF, split to the
* column's width so that the met3 rails keep their clearance to the plates). With 1 pF (PMOS 20/20
* alone) the 100 mV output steps moved the outbuf source current by 0.32% (colbias bench, slow, tt).
XCvb   vdd   vbp   vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
XCvbm1 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68
XCvbm2 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68
XCvbm3 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68
XCvbm4 vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=14.45 l=27.68

* ---- vrst replica: 10 uA through a PMOS mirror (units W/L 4/4 for a long-channel match)
XMr    pr    nbias vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
XMpr0  pr    pr    vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMpr1  rg    pr    vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* replica of Mcs (W/L 1/0.5 = half of 2/0.5) and of Men (W/L 3/0.5 = half of 6/0.5, gate at vdd as csen):
* at 10 uA its gate rg sits where the pixel's Mcs carries 20 uA.
* Reset pedestal: the dummy turns on after Mrst is off and pd ends 7.7..15.9 mV ABOVE vrst (pixel
* bench, extracted core), so vrst is taken 10 uA x Rped (about 2.0 kOhm at tt) below the replica's
* gate. Rped l=1.1 is trimmed at ss, 60 C, 3.0 V, where cvf_col_x falls and over_range_x rises with
* the CS current: 18.5 uA there (32.35 uV/e-, -37.5 e-), 20.1 uA at tt, 18.5..22.6 uA over the
* corners and crossings (pixel bench, extracted core).
XRped  rg    vrst  vss   sky130_fd_pr__res_high_po w=0.35 l=1.1
XMcsr  vrst  rg    rs    vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMenr  rs    vdd   vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
* vrst decoupling, about 2.9 pF to vss: each rising rst dumps pd's charge into vrst, which must hold
* through the 2.5 ns fast reset. With the gate alone (0.25 pF) the kick was about 20 mV and took
* about 8 ns to recover (scratch copy of the settling deck, tt, extracted core): settle_fast 0.68 mV;
* with the MIM units 0.27 mV (settling bench, tt, extracted core). Gate capacitor, W/L 10/10:
XCvr   vss   vrst  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* two cap_mim_m3_1 units of 25.2 x 26 um (about 1.33 pF each), as wide as the column leaves left of
* its met3 tracks: over the vbp gate and the PMOS rows, vss bottom plate on the vss rail
XCvrm1 vrst  vss   sky130_fd_pr__cap_mim_m3_1 w=25.2 l=26
XCvrm2 vrst  vss   sky130_fd_pr__cap_mim_m3_1 w=25.2 l=26
.ends colbias
