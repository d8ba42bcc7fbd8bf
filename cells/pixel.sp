* pixel: all-NMOS clamped pixel with in-pixel amplification (first cut, schematic)
*
* pd     collection node (the n-well diode is the bench's); reset to vrst by Mrst
* cs     common-source output: Mcs (gate pd) over a diode-connected NMOS load Mld, enabled by Men
* g_sf   follower gate: coupled to cs through Mcap (native NMOS in inversion), clamped to vclamp
* col    column bus, driven by the follower Msf through the select switch Msel
*
* Charge (electrons) lowers pd; the CS stage lifts cs by the CS gain; Mcap carries the step to g_sf;
* col follows g_sf. The clamp sets g_sf once per read after reset, so the reset level and its
* pedestal cancel between the S sample (before reset) and the R sample (after clamp).
* Sizes in um (the run sets scale 1e-6); 5 V devices, diffusion length 0.29 um with a shared contact.
* Bodies at vss. Figures beside devices are from the pixel bench at tt (schematic) unless said;
* gm/ID figures are from the kit tables build/gmid/*_CORNER.csv (Vds = 1 V).
* Pixel bench, schematic, tt / ss_cold / ff_hot: pd 11.8 / 12.5 / 11.4 fF, CS gain 3.82 / 3.57 / 3.98,
* coupling 0.81, follower gain 0.83, col 34.5 / 30.4 / 38.0 uV/e-, CS current 19.2 / 17.5 / 21.1 uA.
.subckt pixel pd col rst rstb clamp csen rsel vrst vclamp vdd vss

* Reset: smallest width keeps pd light; L=1 so the dummy at minimum size is half its gate area.
XMrst  pd    rst   vrst  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Half-size dummy (drain and source both on pd, gate rstb) takes back about half of Mrst's channel charge;
* with its two overlaps it overshoots: pd ends 30..42 mV ABOVE vrst when rst falls (pedestal -35 mV tt),
* which colbias takes into vrst (F2).
XMdum  pd    rstb  pd    vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* CS stage at 20 uA (current set by vrst from the colbias replica; 17.5..21.1 uA over the corners):
* Mcs W/L 2/0.5: the Miller term (gate-drain overlap x (1 + gain)) dominates pd: W=4 gave pd 17.9 fF
* (pixel bench, tt). A CS-stage sweep (ac, tt, Mld 0.42/3) gave gain/Cpd: W=4 at L_ld=2 44.6 uV/e- at
* cs, W=2 56.7, W=1.5 56.5, W=1 47.2: W=2 is the optimum, pd about 11 fF, gain about 3.9.
* gm/ID 7.3 at 10 uA/um (tt table, L=0.5; 8.1 ss_cold, 6.9 ff_hot).
XMcs   cs    pd    sen   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* Mld W/L 0.42/3: strong inversion, (gm+gmb)/ID 1.65 (cs node 30 kOhm at 20 uA, .ac, tt), so
* gain = gm(Mcs)/(gm+gmb)(Mld) = 7.3/1.65 less degeneration, about 3.8;
* L=3 and no longer: cs is 0.34 V at ss_cold 3.0 V, where H3 keeps only 13 mV beyond its 50 mV margin
XMld   vdd   vdd   cs    vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Men W/L 6/0.5, gate csen at vdd: 6..8 mV drop at 20 uA (pixel bench, all corners), about 5% degeneration
XMen   sen   csen  vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483

* Coupling: native Mcap W/L 5/1, about 15 fF in inversion (g_sf - cs >= 1.1 V at every corner, H2)
* against about 3.5 fF on g_sf (Msf overlap and bootstrapped Cgs, Mclamp): coupling 0.81 (W=4: 0.77,
* W=3: 0.72). It also sets tau(cs): small-signal 0.56 / 0.68 / 0.81 ns for W = 3 / 4 / 5 (.ac, tt),
* over the 0.5 ns that F3 asks; W=5 is kept for CVF (open point). Source and drain on cs, gate on g_sf.
XMcap  cs    g_sf  cs    vss sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* Clamp: native so it passes vclamp (~0.67 vdd) with its gate at vdd (H1); minimum size for least
* charge injection and least capacitance on g_sf.
XMclamp g_sf clamp vclamp vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* Follower at 60 uA fast / 15 uA slow (column sink; sized at the first cut's 40 uA): W/L 6/0.5,
* gain about 0.83 (body effect); gm/ID 9.5 at 6.7 uA/um, Vsb 1 V (tt table, L=0.5), so about
* 3.5 ns into 1.35 pF at 40 uA.
* Wider buys little speed (col tail tau 5.8 ns at W=6, 5.0 ns at W=16 with the bench's 1.35 pF
* sampling load, tt) and costs coupling (0.77 at W=6, 0.57 at W=16); narrower (W=4) gains 3% CVF
* but slows tracking (6.8 ns). The bus load, not this device, sets the tracking speed.
XMsf   vdd   g_sf  ssf   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* Select: same width as Msf, gate rsel at vdd, in triode: its drop adds to the follower's Vgs (H5).
XMsel  col   rsel  ssf   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
.ends pixel
