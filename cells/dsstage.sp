* dsstage: double-sampling stage of the latent-column readout.
* Two NMOS sampling switches take the column bus `col` onto the hold nodes: col->hs while shs is
* high (signal sample S), col->hr while shr is high (reference sample R). Each switch has a
* half-size dummy on its hold side, drain and source tied to the hold node, gated by the
* complement (shsb, shrb): when the switch opens, the dummy's forming channel takes back the half
* of the switch's channel and overlap charge that went to the hold node (hold pedestal).
* Each switch also has a half-size dummy on the col side, gated by the same complement: when the
* switch closes, the col-side dummy gives back the charge that the forming channel and the gate
* overlap draw from col. Without it, closing shr kicked col up by about 3.5 mV, and col's 1T
* recovery left 0.19..0.30 mV on the R sample; with it, 0.01 mV (dsstage bench, three corners,
* fast mode, schematic).
* Cs and Cr are each two equal cap_mim_m3_1 units in parallel (about 1 pF per pair), to be drawn
* common-centroid A B B A with the other pair; top plate (c0) on the hold node, bottom plate (c1,
* metal 3) on vss so that the bottom plate's substrate parasitic lands on vss.
* The hold nodes drive the gates of the PMOS followers in outbuf; Cs, Cr and the follower gates
* are sized as one network (architecture plan, section 4, hold network; finding F5):
*   alpha = Cgs/(Cs+Cgs) = 1.27 pF/(0.99 pF + 1.27 pF) = 0.56 at tt by hand (bench: 0.55).
* Gate levels: shs, shr, shsb, shrb swing 0..vdd (3.3 V) from the level shifters.
* Input range: the switches are thick-oxide NMOS with the gate at vdd; with the kit's threshold
* under body effect (1.32 V at Vsb = 1.5 V, ss, -20 C) they stop passing col near 1.6 V at
* vdd = 3.0 V (bench at ss_cold: 44 mV short at col = 1.8 V, 0.16 mV at 1.5 V, 0.03 mV at 1.2 V).
* The column's own range there ends near 1.3 V (outbuf headroom H6). If col must reach 1.8 V,
* the switches and dummies become nfet_05v0_nvt (no vdd port here for a CMOS gate).
.subckt dsstage col shs shsb shr shrb hs hr vss
* ---- S branch ----
* switch: W/L 4/0.5 gives Ron ~1 kOhm at col 1.0 V (tt), tracking tau Ron*Cs ~1 ns against the
* 20 ns (fast) S tracking window; min L for the least channel charge (~13 fC at 1.2 V overdrive)
XMS1  col shs hs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* hold-side dummy: half the switch width, same L, d = s = hs: takes back XMS1's half on hs
XMS2  hs shsb hs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* col-side dummy: half the switch width, d = s = col: gives back XMS1's turn-on draw on col
XMS3  col shsb col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* Cs: two units of 15.6 x 15.6 um (2 fF/um2 on (w+0.15)(l+0.15): 0.496 pF each, 0.99 pF the pair):
* kTC 64 uV rms; alpha 0.55 with the follower gate (<= 0.67), read tau 2.6 ns fast (T/3 = 3.3 ns)
XCS1  hs vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCS2  hs vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* ---- R branch: a copy of the S branch, device for device, so that S and R pedestals cancel ----
* switch: same as XMS1 (matched pedestal and tracking)
XMR1  col shr hr vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* hold-side dummy: same as XMS2
XMR2  hr shrb hr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* col-side dummy: same as XMS3 (R has only 1T to track: the turn-on kick matters most here)
XMR3  col shrb col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* Cr: same as Cs (two units, ABBA with Cs)
XCR1  hr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCR2  hr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.ends dsstage
