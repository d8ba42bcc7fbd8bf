* outbuf: the two matched output followers of the latent-column readout.
* hs -> out_s and hr -> out_r, each a PMOS source follower (pfet_g5v0d10v5) in its own n-well tied
* to its source (body = source: no body effect, gain 0.99 (170 mV out for 171 mV col, tt), equal well bias),
* drain to vss, fed from vdd by 9 separate PMOS source units (W/L 8/4, gate vbp), each a copy of the
* diode-connected unit in colbias: 9 x 10 uA = 90 uA in fast mode, 9 x 3.9 uA = 35 uA in slow mode.
* Each output drives 1 pF. Follower size, gm/ID tables (build/gmid, L = 1 um, Vds 1 V, Vsb 0):
*   gm/ID 18.2 at 90 uA, 19.3 at 35 uA: W/L 1000/1 (tt table, L=1): gm 1.64 / 0.68 mS;
*   Cgg 1.27 pF (tt), 1.26 pF (ss_cold), 1.29 pF (ff_hot).
* Hold network with Cs = Cr = 0.99 pF (dsstage; finding F5), hand figures against the dsstage
* bench (schematic, tt / ss_cold / ff_hot):
*   alpha = Cgs/(Cs+Cgs): hand 0.56; bench 0.55 / 0.52 / 0.58 fast (limit 0.67).
*   read tau = (CL + (1-alpha) Cgs)/((1-alpha) gm), CL 1.15 pF: hand 2.6 ns fast, 6 ns slow;
*   bench 2.6 / 2.2 / 2.9 ns fast (T/3 = 3.3 ns), 6.0 / 5.1 / 6.7 ns slow (T/3 = 8.3 ns).
* Headroom H6: out = h + |Vgs| (1.03 V tt, 1.16 V ss -20 C at 90 uA); the source units need
* Vdsat ~0.5 V + 0.1 V. Bench margin at col up to 1.17 V: 404 / 113 / 696 mV; at vdd 3.0 V
* the hold level may reach about 1.28 V.
* Offset (finding F6), out_s - out_r with equal inputs, 40 fixed seeds of this cell alone (DC):
*   0.80 mV fast, 0.96 mV slow. Followers alone 0.645 mV (WL 1000 um2 each). The source units
*   (W L = 8 um2, 4.2 mV Vth sigma each) add sigma_I/gm: 0.47 mV fast, 0.71 mV slow (units at
*   gm/ID 3.5 and 6.0 against the followers' 18 and 19). Over the plan's shares (0.54 + 0.2 mV):
*   larger units (W/L 8/4 here and in colbias) give 0.69 / 0.74 mV.
* Output swings couple into vbp through the units' gate-drain overlap: 0.8 mV on vbp for a 170 mV
* step with the bench's 1 pF line (finding F7: vbp wants about 5 pF of decoupling).
.subckt outbuf hs hr out_s out_r vbp vdd vss
* ---- S follower ----
* W/L 1000/1 in 20 fingers of 50 um: moderate inversion for gm/ID 18 (read tau 2.6 ns), WL 1000 um2
* for matching (0.38 mV Vth sigma by the 12 mV um term), Cgg 1.27 pF against Cs 0.99 pF (alpha 0.55);
* L = 1 um: longer L lowers gm/ID (L 2: 12) and raises Cgg; body = source
XMSF out_s hs vss out_s sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1011.6 nrd=0.00029 nrs=0.00029
* S source: 9 separate units W/L 8/4 (the colbias unit), one mismatch draw each, 90 / 35 uA.
* W L = 32 um2 a unit (not 8): the units' current spread reaches the output as sigma_I/gm, and at
* 4/2 it gave 0.47 mV fast, 0.71 mV slow of output offset (outbuf alone, 40 seeds, tt, schematic)
XMSS1 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS2 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS3 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS4 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS5 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS6 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS7 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS8 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMSS9 out_s vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
* ---- R follower: a copy of the S follower ----
* same as XMSF (matched pair, separate n-well tied to out_r)
XMRF out_r hr vss out_r sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1011.6 nrd=0.00029 nrs=0.00029
* R source: 9 separate units, same as the S source
XMRS1 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS2 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS3 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS4 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS5 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS6 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS7 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS8 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMRS9 out_r vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
.ends outbuf
