* lvlshift: 1.8 V to 3.3 V level shifter
* in (vdd18 logic) -> out (same polarity) and outb, rail to rail on vdd; cross-coupled thick-oxide
* latch driven in antiphase, so it starts in the state its input sets. Diffusions 0.29 um.
.subckt lvlshift in out outb vdd18 vdd vss
* ---- input inverter on vdd18: drives one pull-down (about 7 fF) in about 0.1 ns
XMPI inb in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMNI inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ---- pull-downs, W/L 8/0.5: about 3x the latch PMOS's current at vdd 3.6 V, vdd18 1.6 V, ss -20 C
XMN1 x in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMN2 y inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
* ---- latch PMOS, W/L 1.5/0.5: fast rise, still overpowered at the worst supply pairing (F9)
XMP1 x y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
XMP2 y x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
* ---- output inverters, PMOS 6/0.5 and NMOS 3/0.5: equal edges into about 110 fF of line
XMPO out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
XMNO out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XMPOB outb y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
XMNOB outb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
.ends lvlshift
