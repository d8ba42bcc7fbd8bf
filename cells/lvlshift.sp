* lvlshift: 1.8 V logic to 3.3 V level shifter, one per control line.
*
* in (vdd18 logic) -> out (same polarity) and outb (inverted), both rail to rail on vdd.
* A thin-oxide inverter on vdd18 makes inb; a thick-oxide (g5v0d10v5) cross-coupled pair pulls
* the latch node x down when in is high and y down when in is low; a thick-oxide inverter on each
* latch node drives the line (out = not x, outb = not y).
*
* The pull-downs see only vdd18 on their gates. The worst pairing (vdd 3.6 V with vdd18 1.6 V,
* ss, -20 C) leaves them about 0.7 V of overdrive against latch PMOS with 2.6 V: the pull-down
* must sink well over the PMOS current there (kit gm/ID tables, ss_cold, L = 0.5 um: nfet
* 66 uA/um at Vgs 1.6 V; pfet 111 uA/um at |Vgs| 3.3 V, Vds 1 V).
* The latch PMOS must still lift the output inverter's gate quickly; the sizes below balance
* the two.
*
* The pull-downs are driven in antiphase, so with a valid input there is one operating point:
* the latch needs no reset and starts in the state its input sets.
*
* Diffusions: 5 V devices 0.29 um long (shared contact), 1.8 V devices 0.29 um.
.subckt lvlshift in out outb vdd18 vdd vss
* -- input inverter on vdd18: drives one pull-down (8 um of 5 V gate, ~7 fF) in ~0.1 ns
XMPI inb in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMNI inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* -- thick-oxide pull-downs: W/L 8/0.5 sinks ~530 uA at Vgs 1.6 V, ss -20 C (table: 66 uA/um),
*    about 3x what the latch PMOS below carries at |Vgs| 3.6 V
XMN1 x in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMN2 y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
* -- cross-coupled latch PMOS: W/L 1.5/0.5 lifts the latch node (output inverter gate, ~15 fF)
*    fast enough to keep the slow edge within ~0.45 ns of the fast one, yet loses to the
*    pull-down at the worst pairing with margin: the lvlshift bench at ss_cold, vdd 3.6 V, still
*    switched with vdd18 lowered to 1.3 V (1.8 ns; schematic). W 0.8 gave 0.2 ns more skew; W 2
*    slowed to 3 ns at vdd18 1.3 V.
XMP1 x y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
XMP2 y x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
* -- output inverters: W/L 6/0.5 PMOS (~630 uA at tt) and 3/0.5 NMOS (~870 uA); PMOS twice the
*    NMOS width for similar rise and fall. Column loads (~110 fF): 0.88 ns worst delay at ss_cold.
*    With 250 fF on shs and shsb (upper load estimate), the lvlshift bench at ss_cold gave 1.13 ns
*    worst delay and 1.17 ns 10-90% (schematic); input gate ~10 fF on the latch node.
XMPO out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
XMNO out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XMPOB outb y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
XMNOB outb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
.ends lvlshift
