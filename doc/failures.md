
## pixel: Miller capacitance of Mcs swamped pd (pixel bench, tt, 2026-12-22)
- What failed: with Mcs W/L 4/0.5 and Mld 0.42/2, pd measured 17.9 fF (target 9.5) and col 23.8 uV/e- (schematic).
- Cause: the gate-drain overlap of Mcs times (1 + CS gain) dominates pd; a wider Mcs buys gm but loses more in Cpd.
- Fix: a CS-stage .ac sweep (tt, ss_cold, ff_hot) of gain/Cpd over Mcs width gave the optimum at W/L 2/0.5 with Mld 0.42/3: pd 11.8 fF, gain 3.8, col 37.6 uV/e- at tt (pixel bench, schematic). Gain stays under the plan's 4..6 (3.6 at ss_cold): listed as open.

## colbias: sink dump node had no current source (pixel bench, tt, 2026-12-22)
- What failed: between reads the steered sink drain (sd) fell to 0 V and col dropped about 0.4 V at every bias_en rise.
- Cause: the dump device was a diode-connected NMOS to vss; a current sink needs a node fed from vdd.
- Fix: dump followers from vdd (gate bias_enb), sized so sd sits near the column level (0.42/1.7, plus 0.42/1.4 in fast mode).

## colbias: vrst offset of the wrong sign (pixel bench, tt, 2026-12-22)
- What failed: CS current 17.4 uA instead of 20 uA with the pedestal resistor above the replica.
- Cause: with the half-size dummy the reset pedestal is negative (pd ends 23..41 mV ABOVE vrst when rst falls), and the replica runs at a higher Vds than the pixel's Mcs.
- Fix: vrst taken 10 uA x Rped BELOW the replica gate; Rped (res_high_po 0.35/1) covers the pedestal less the Vds difference: 19.2 uA tt, 17.5 ss_cold, 21.1 ff_hot (pixel bench, schematic).

## colbias: fast-mode dump switch lost a threshold (netlist reading, 2026-12-22)
- What failed: the modeb series switch sat between vdd and the dump follower, so the follower's drain could only reach vdd - Vth.
- Cause: an NMOS pass device at the vdd end of a source follower.
- Fix: switch moved below the follower (between ydb and sd).

## colbias bench: transient stopped with "timestep too small" (colbias bench, tt, 2026-12-22)
- What failed: ngspice aborted at 120 ns, at an output step of the bench's outbuf model.
- Cause: trapezoidal integration with a free time step at that edge; a 100 kOhm shunt or gear or a 100 ps step cap each cleared it.
- Fix: tran with a 100 ps maximum step; no circuit change.

## colbias bench: sink error read the start-up, not the bias disturbance (colbias bench, tt, 2026-12-22)
- What failed: sink current error 1.86% in fast mode, shrinking read by read.
- Cause: the first read starts from the DC point (col floating near 0 V); the nbias recovery from that first step lasts several reads.
- Fix: errors now taken at reads 19 and 20 of each mode: sink 0.065% fast, 0.011% slow (schematic).

## dsstage + outbuf (double sampling and output followers)

### Cr cannot follow a changing reference level within one phase
- What failed: with the whole col level stepped 0 -> +150 mV -> 0 (S and R alike), out_r of the
  read after the step differed by 6.1 mV from the same input two reads earlier (held_error_r).
- Cause: shr is high for only 1T (10 ns fast). Closing shr dumps Cr's old charge (1 pF x 150 mV)
  onto col, and only the 40 uA column sink discharges it before the pixel follower takes over
  again: hr is still 14 mV off when shr opens.
- Fix: none in the cells. In the column, R is the clamp level and stays the same from read to read,
  so the bench now steps the S sample only (R constant). A changing R (start-up, mode change)
  needs more than one read to settle, and the first frame is already marked invalid.
- Run: benches/dsstage.sp (first version), tt, 2026-12-22, schematic.

### "R pedestal" of -0.38 mV was not a pedestal
- What failed: the R hold step read 4x the S one (-0.38 against -0.09 mV, tt fast).
- Cause: turning on the R switch kicks col up by about 3.5 mV (overlap and channel charge), and
  col needs about 10 ns to recover. out_r was still settling when shr opened, and the figure
  measured that settling, not the hold step. The hold node itself ends within 0.01 mV of col.
- Fix: the bench now measures the pedestal as the held node minus the steady col
  (pedestal_r_mv 0.009 mV) and reports the turn-on kick's residue as track_lag_r_mv (0.19 to
  0.30 mV at the three corners, fast mode).
- Run: benches/dsstage.sp, tt, 2026-12-22, schematic.

### Thick-oxide NMOS switch does not pass col = 1.8 V at vdd = 3.0 V
- What failed: at ss_cold, X2's hold node was 44 mV short of col = 1.8 V 39 ns after a 100 mV
  step (sw_err_1v8_mv = -44.3); it passes 1.5 V (-0.16 mV) and 1.2 V (-0.03 mV).
- Cause: Vth of nfet_g5v0d10v5 under body effect (about 1.35 V at Vsb 1.6 V, ss, -20 C)
  leaves no overdrive with the gate at 3.0 V.
- Fix: not needed for the column's own range (col 0.6 to about 1.3 V at ss_cold, where H6 also
  ends). If col must reach 1.8 V: native nfet_05v0_nvt switches and dummies (Vth 0.19 to 0.44 V
  at ss, -20 C); dsstage has no vdd port, so a CMOS gate is not an option.
- Run: benches/dsstage.sp, ss_cold, 2026-12-22, schematic.

### Output offset of outbuf over its share (finding F6)
- What failed: out_s - out_r with equal inputs, 40 fixed seeds of outbuf alone (DC run, scratch
  deck with signoff's tt mismatch header): sigma 0.80 mV fast, 0.96 mV slow, against the plan's
  0.54 + 0.2 mV shares and the 0.8 mV limit for the whole column.
- Cause: the followers (W L = 1000 um2 each) give 0.645 mV (the kit's draws give more than the
  12 mV um Vth term alone). The 9 source units per follower are W L = 8 um2 each (4.2 mV Vth
  sigma), and their current error reaches the output as sigma_I/gm: 0.47 mV fast and
  0.71 mV slow (the units have gm/ID 3.5 and 6.0, the followers 18 and 19).
- Fix (proposed, interface with colbias): units W/L 8/4 (same W/L and Vdsat, 4x area) in the
  colbias diode and all 18 outbuf units. The same 40 seeds then give 0.69 mV fast and 0.74 mV
  slow. The larger follower pair is the next note (offset attempt 1).
- Run: scratch 40-seed DC run of cells/outbuf.sp, tt, 2026-12-22, schematic; benches/dsstage.sp
  --samples 5 gave 0.30 / 0.37 mV (5 seeds: too few to judge).

### dsstage + outbuf: larger follower pair against Cs (offset attempt 1)
- What failed: followers of 2 x W/L 1000/1 each (WL 2000 um2) with Cs = Cr = 1.5 pF cut the
  outbuf offset to 0.58 mV fast / 0.73 mV slow (40 seeds, DC), but in benches/dsstage.sp the read
  tau rose to 3.6 ns tt and 3.9 ns ff_hot fast (T/3 = 3.3 ns) and 8.4..9.3 ns slow (8.3 ns),
  settle_fast_mv reached 0.53 mV at ff_hot, and the S tracking lag grew to 2..5 mV.
- Cause: Cgg doubles (2.5 pF), so alpha stays near 0.6 only with a larger Cs, which the column's
  follower must then charge within the tracking window; gm/ID is already near its weak-inversion
  ceiling (18..20), so gm does not grow with W.
- Fix: kept WL 1000 um2 per follower with Cs = Cr = 0.99 pF. The offset's way out is the
  source-unit area (previous note): units W/L 8/4 with WL 2000 um2 followers gave 0.48 / 0.53 mV,
  units 8/4 alone 0.69 / 0.74 mV (40 seeds, DC, outbuf alone).
- Run: scratch copies of benches/dsstage.sp at tt, ss_cold, ff_hot and a 40-seed DC run of
  outbuf, 2026-12-22, schematic. (A single W = 2000 instance is beyond the kit's largest
  pfet_g5v0d10v5 bin, wmax 1010 um: two instances in parallel.)

### dsstage bench: settling figure took the next read's disturbance as "final"
- What failed: settle_fast_mv read 0.31..0.37 mV, all of it from out_r of the read with signal.
- Cause: that read's R hold ends after the next read has swung out_s back by 150 mV, which moves
  vbp (next note) and out_r with it; the "final" value was not the settled value of that read.
- Fix: out_r of that read is now compared with out_r of an earlier read with the same input, at
  the same instant; settle_fast_mv 0.08 mV, settle_slow_mv 0.10..0.14 mV at the three corners.
- Run: benches/dsstage.sp, tt / ss_cold / ff_hot, 2026-12-22, schematic.

### outbuf: output swings move vbp (finding F7), open
- What failed: a 170 mV step of out_s moves vbp by 0.78..0.87 mV (vbp_kick_fast_mv, three
  corners), recovering with about 37 ns; out_r moves about 0.3 mV with it. Against F7's 0.1% of
  the source current this is 0.23..0.3% (gm/ID of the units 3.5).
- Cause: the 9 source units' gate-drain overlap couples out_s into vbp; vbp's impedance is that of
  one diode unit (about 28 kOhm at 10 uA) with the bench's 1 pF line.
- Fix: not yet made. Most of the shift is common to out_s and out_r; what differs between the S
  read (3T) and the R read (5T) is about 0.1 mV for a 150 mV signal. Decoupling vbp with about
  5 pF (in colbias, or a MIM over the followers in outbuf) brings the kick under 0.2 mV.
- Run: benches/dsstage.sp, tt / ss_cold / ff_hot, 2026-12-22, schematic.

### dsstage + outbuf: Cs tracking lag over the F10 target, open
- What failed: track_lag_mv (hs at hold against the settled col, read after a 170 mV step down)
  -0.45 mV tt, -0.08 ss_cold, -0.79 ff_hot (fast); -0.16..-0.31 slow; 1.04 mV at the ss, 60 C,
  3.0 V crossing. F10 asks < 0.05 mV. held_error_mv 0.21..0.71 fast (0.96 at ff, 3.0 V).
- Cause: mostly col itself. Closing shs dumps Cs's old charge (1 pF x 170 mV) on the bus. Only
  the 40 uA sink can discharge it (4 ns), and col then undershoots its final level by about
  0.3 mV at the end of the 20 ns window. hs follows col within 0.16 mV.
- Fix: not in these cells (a smaller Cs raises alpha; previous note). The pixel follower and the
  sink set it; the column bench's misreads on the 2000 -> 0 step are the figure that judges it.
- Run: benches/dsstage.sp (bench follower W/L 10/0.5 and 1:1 sink), tt / ss_cold / ff_hot and
  crossings, 2026-12-22, schematic.

## sequencer: timing bench started no read (reset never applied)
- What failed: tb/sequencer_timing_tb.sv printed no edge and never saw a read start; the
  sequencer's state flops stayed unknown.
- Cause: rst_n started low and rose before the first rising clock edge. The flops reset
  asynchronously on a falling rst_n edge, which never came at t = 0, or on a clock edge while
  rst_n is low, which also never came. (Earlier, a clock `always #(half)` read half before the
  plusargs set it and spun at time 0.)
- Fix: the bench holds rst_n low over two rising clock edges, and starts its clock only once the
  half-period is set. benches/lib/digital.sp states the same rule for seqdrive.
- Run: vvp build/rtl/sequencer_timing_tb.vvp +mode=0 +reads=2 (Icarus 13), 2026-12-22.

## digital drive: ngspice stopped at a clock edge with the sequencer in d_cosim
- What failed: a deck with seqdrive (benches/lib/digital.sp, Icarus in d_cosim, fast mode)
  stopped at 57.5 ns with "Timestep too small ... trouble with node vss#branch"; the point moved
  with the clock's phase, and the same deck in slow mode ran to the end.
- Cause: not found. It did not depend on the d_cosim delay (10 ps, 100 ps, none), on
  .options method=gear or minbreak, or on the sample_s output; a bridge output with no load gave
  the same stop.
- Fix: the transient gets a maximum step: `tran 10p 400n 0 100p` (and 50p) ran to 400 ns with all
  edges in place (rsel to shs fall 20.03 ns, to rst rise 22.50 ns, to clamp fall 27.53 ns). The
  marker outputs now leave through kit buffers like the lines.
- Run: scratch deck of seqdrive with a 200 MHz clock, tt models, ngspice 45, 2026-12-22.

## lvlshift bench: rest current measure found no vector
- What failed: `meas tran ihi avg par('-i(vddls)-i(vd18ls)')` in the .control block: "no such
  vector", which voided the run.
- Cause: par() expressions work in .meas lines of the netlist, not in the control language.
- Fix: `let itot = -i(vddls) - i(vd18ls)`, then `meas tran ihi avg itot ...`.
- Run: signoff sim signoff/column.toml lvlshift --corner tt, 2026-12-22.

## pixel bench: H3 read from a pessimistic Vdsat (pixel bench, ss_cold and ff_hot at 3.0 V, 2026-12-22)
- What failed: with H3 also taken at the clamp instant, H3 read -97 mV at ss_cold and -116 mV at ff_hot with vdd 3.0 V.
- Cause: Vdsat was estimated as Vgs - Vth(constant current) + 0.1 V, about 0.38 V at ss_cold; the kit model gives 0.17 V for Mcs at the same bias.
- Fix: H3 and H5 now use the model's vdsat from a probe copy of Mcs and of the sink leg at the transient's terminal voltages: H3 121 mV at ss_cold (schematic). Still open: at ss_cold, Mcs (L 0.5) carries 24% less at its Vds of 0.34 V than at 1 V, so its saturation is soft and the CS gain falls to 3.6.

## pixel: tau(cs) over the F3 target (pixel bench and a cs impedance .ac run, tt, 2026-12-22)
- What failed: small-signal tau(cs) 0.81 ns with Mcap W/L 5/1 (0.68 ns at W=4, 0.56 ns at W=3); the transient shows a 63% time of 0.48 ns but a tail of about 1.0 ns, and cs still moves 3.6..5.8 mV between the clamp instant and the R sample, against 5 tau in the 2.5 ns from rst falling to clamp falling.
- Cause: cs carries Mcap in full (about 15 fF with g_sf clamped) over 1/(gm+gmb) of the diode load (30 kOhm); tau(cs) = CS gain x C(cs) / gm(Mcs), so gain, coupling and tau trade directly.
- Fix: none in this cut: W=5 kept for CVF (W=3 would cost about 12% of it). The residual lets about 4% of pd's reset noise past the clamp (about 2 e- rms of 43). Open.

## pixel bench: zero read taken from the start-up (pixel bench, tt, 2026-12-22)
- What failed: col CVF read 37.6 uV/e- with the 0 e- reference taken from the second read of the run.
- Cause: the first reset starts from the DC point (pd near 0 V), so the second read's S - R carried a -9 mV start-up offset into the difference.
- Fix: two set-up reads before the 0 e- read; col CVF 34.5 uV/e- at tt (schematic).

## colbias: sink error over 0.1% at a supply crossing (colbias bench, ff_hot at vdd 3.0 V, 2026-12-22)
- What failed: worst sink current error 0.18% in fast mode (0.13% at ss_cold with vdd 3.6 V); 0.05% or less at the three corners.
- Cause: the dump followers put sd at vdd - Vgs, which follows vdd one to one, while the column level follows vclamp (2/3 of vdd); away from the nominal supply the sink drain steps more at each bias_en edge.
- Fix: nbias decoupling doubled (NMOS 80/20): 0.12% at ff_hot 3.0 V, 0.084% at ss_cold 3.6 V. Still over at ff_hot 3.0 V: open (a dump level taken from vclamp would need a port).

## column bench: ngspice stopped at a bridge output (column bench, tt, 2026-12-22)
- What failed: the first whole-column run stopped at 4.11 us with "timestep too small" at a
  dac_bridge output of the sequencer's drive; the slow-mode reads after it were missing.
- Cause: a free time step at a d_cosim event (the same stop as the digital drive's note above).
- Fix: the column bench caps the step at 100 ps (`.tran 20p ... 0 100p`); the next run read all
  16 fast and 9 slow valid reads with no misread (column bench, tt, schematic).

## noise bench: the pins shunted the nodes they held (noise bench, tt, 2026-12-22)
- What failed: the conversion factor by .ac came out 18.1 uV/e- against 38.7 from the linearity
  bench's transient, and the estimate 37 e- rms.
- Cause: 10 MOhm pins on pd (12 fF) and g_sf (19 fF) put their corners near 1 MHz, where the
  bench reads the conversion factor. With 1 GOhm the leakage through the pin moved pd by 4 mV.
- Fix: 1 GOhm pins whose sources are corrected once for the leakage they carry; .ac then gives
  38.6 uV/e- (transient 38.7) and the operating point is within 1.7 mV of the transient's
  (noise bench, tt, schematic).

## noise bench: Men's thermal noise missing from .noise (noise bench, tt, 2026-12-22)
- What failed: ngspice's per-device summary gave nan for the thermal noise of the pixel's enable
  Men (fully on, Vds near 0) and left it out of the total.
- Cause: the kit's nfet_g5v0d10v5 model at Vds = 0 (the trap of the tools notes).
- Fix: the bench adds Men's share as 4kT/Ron through the transfer from a current at its drain to
  out_s: 1.4 e- rms of the 18.6 e- at tt (noise bench, schematic, an estimate).

## plain decks: a 20 ps print step capped the time step (linearity and settling benches, tt, 2026-12-22)
- What failed: the settling bench ran over 16 minutes a corner and was stopped.
- Cause: ngspice takes the smaller of the print step and a fiftieth of the run as its largest
  step: `.tran 20p` forced 20 ps steps over microseconds of idle bias settling.
- Fix: `.tran 0.1n ... 0 0.2n` (0.5 ns in the settling bench); the linearity bench went from
  5 minutes to 40 s with CVF 38.65 -> 38.71 uV/e- and INL 1.04 -> 1.02 % (tt, schematic).

## settling bench: the reference moved with the read rate (settling bench, tt, 2026-12-22)
- What failed: error_fast 14.1 mV against the 10x stretched run.
- Cause: two things that are not settling. At a tenth of the read rate the bias DAC's vclamp
  droops less under the clamp's charge draw, so both outputs sit about 19 mV apart between the
  runs; and both runs started from the DC point, still drifting by 1 to 2 mV a read.
- Fix: each record starts with a frame of warm-up reads (as the sequencer's first frame after
  reset, marked invalid) and a mode change gets a 2 us gap; the figure takes each output against
  the last settling read (zero charge) of its own run. error_fast 14.1 -> 1.96 -> 0.67 mV,
  error_slow 0.23 mV (settling bench, tt, schematic).

## settle_fast missed with a 40 uA column sink (settling bench, tt, 2026-12-22)
- What failed: error_fast 0.67 mV against the 0.5 mV limit (error_slow 0.23 mV met).
- Cause: the worst reads are the full-scale S steps: the pixel follower (6/0.5 at 40 uA) charges
  the bus and Cs (1 pF) with a tail of a few ns, and Cs has 20 ns (P0 + P1) to follow it; the
  S sample is held about 1.5% short.
- Fix (attempt 1): fast-mode sink 40 -> 60 uA (leg B W 20 -> 36, dump B W 0.42 -> 0.76):
  error_fast 0.48 mV, power_fast 1.16 mW against 1.2 (settling and power benches, tt,
  schematic). Corners: see the whole run.
- Attempt 2: the R sample after a full-scale read was 0.5 mV off (dr), and the S sample of the
  read after it too: cs was still settling from the reset when the clamp opened (2.5 ns after
  rst fell, against a 1.0 ns tail: F3), so the rest of cs's step reached g_sf after the clamp.
  The sequencer's clamp now falls 5 ns after rst in fast mode (22.5..30 ns; slow mode keeps
  52.5..70 ns, 10 ns after rst): error_fast 0.40 mV tt, 0.42 mV ff_hot (from 0.73), but
  0.68 mV at ss_cold, all from the zero read that follows a full-scale one: e^-5 of cs's
  130 mV reset step is still 0.7 mV at g_sf (settling bench, schematic, three corners).
- Attempt 3: Mcap W 5 -> 4 (a shorter tau(cs)) left ss_cold at 0.68 mV: the cause was elsewhere.
  Read by read, the zero-charge levels of both outputs at ss_cold still rose by about 0.13 mV a
  read after the one-frame warm-up (the stretched run, after 8 us, was flat): the figure measured
  start-up drift of the bench's bias nodes, not settling. Fix: the settling records start with
  three frames (48 reads, 2.4 us) of warm-up; Mcap back to W 5 (for CVF), the clamp timing of
  attempt 2 and the 60 uA sink of attempt 1 kept: error_fast 0.07 / 0.27 / 0.33 mV and
  error_slow 0.14 / 0.08 / 0.25 mV at tt / ss_cold / ff_hot (settling bench, schematic).
  Seen on the way: after power-up the outputs take more than the one frame that the sequencer
  marks invalid to stop drifting at ss_cold (about 0.13 mV a read after 16 reads); listed in the
  datasheet's open points.

## Layout: drawn core (layout/, scratch configurations of kind analog, 2026-12-23)

Each run below is signoff's drc, lvs or pex on one block alone (schematic from cells/, the vbp
capacitor as four units where said), or a block bench on the extracted block with the other
blocks as schematics.

### A via on a source/drain strip had too little metal around it
- What failed: drc of the first device probe cells: via.4a and m2.4 (KLayout), met1.2 and the
  directional via overlaps (Magic) at every drain via.
- Cause: a source/drain met1 strip is 0.23 um wide; via1 needs 0.32 um of met1 and met2.
- Fix: each via gets its own 0.32 um pads over the strip; the cut function refuses a box too small
  for one cut instead of placing it anyway.

### Gate bar too close to the source/drain strips
- What failed: drc of dsstage: met1.2, 42 (KLayout) and 76 (Magic) places, 0.115 um between each
  gate bar and the strips under it.
- Cause: the mcon column was centred in the li strip, which runs 0.015 um past the diffusion, so
  the met1 strip ended 0.045 um past it; the gate bar starts 0.16 um past the diffusion.
- Fix: mcons kept 0.06 um inside the finger so that met1 ends at the diffusion's edge; a gate
  bar's via sits 0.1 um off the device.

### Contact arrays off the 5 nm grid
- What failed: drc of colbias: licon.2 (KLayout, 15 places) in the 26.665 um fingers of the nbias
  gate, 0.165 um between neighbouring contacts.
- Cause: an array centred with a fractional offset was snapped cut by cut; rounding differed from
  cut to cut.
- Fix: the slack around an array is split in whole grid steps, so every cut lands on the grid at
  the same pitch.

### One implant box over several rows
- What failed: drc of colbias: 772 'MV diffusion in N-well to P-tap spacing' and poly.7,
  licon.1, licon.5a, licon.7 at the rows' ends (Magic).
- Cause: one nsdm (and one psdm) box over all long-channel rows also covered the tap strips
  between the rows, turning them into the other tap type; the box was also trimmed 0.3 um short
  of the first diffusion.
- Fix: one implant box per row over its own diffusions; each tap keeps its own implant.

### vbp decoupling gate too far from its n-tap, p-tap too near the well's n-tap
- What failed: drc of colbias: LU.3 at the far side of the 20 um wide PMOS gate; then diff/tap.20
  (0.76 um from MV diffusion in the n-well to a p-tap) at the vrst gate's tap.
- Cause: one n-tap on one side of a 20 um finger; the p-tap of the neighbouring NMOS gate placed
  by the well edge's rule (0.13 um) instead of the 0.76 um from the well's n-tap.
- Fix: n-taps on both sides of the PMOS gate; the NMOS gate's p-tap 0.76 um from the right one.

### vrst shorted to vbp at the offset resistor
- What failed: lvs of colbias: 'the ports vbp and vrst are shorted'.
- Cause: the resistor's vrst end rose on met2 to its band through the sdb, v2 and vbp bands, which
  run on to their tracks past it.
- Fix: the vrst end joins the replica's drain strip on met1 at row level; the rg end goes right
  to its track.

### Gate lines short of their tracks; sd split
- What failed: lvs of colbias: 'port ibias lacks 6 gates' (each row's gate line ended 0.29 um
  short of the line to the track), then 'sd' in two pieces (the jumper from the switch row missed
  sink leg A's drain strap).
- Fix: each row's gate line runs to the row's last diffusion; leg A's strap reaches the jumper.

### Wide metal 1 from gate bars to the gate line
- What failed: drc of colbias: met1.3b and m1.3ab (0.28 um spacing to metal wider than 3 um).
- Cause: a full-width met1 slab joined each gate bar to the row's gate line; next to a taller
  neighbour the slab was over 3 um both ways.
- Fix: a 0.4 um riser from each gate bar to the line.

### Hold pedestal and bias disturbance moved by wiring (benches on the extracted blocks)
- What was seen: the dsstage bench on the extracted dsstage gave an S pedestal of +0.40..+0.53 mV
  and R +0.46..+0.59 mV (schematic -0.03..-0.07 mV; limit +-1 mV); the colbias bench on the
  extracted colbias gave a sink error of 0.098% at tt (schematic 0.052%, limit 0.1%).
- Cause: the dummies' gate bars (shsb, shrb) sit beside two hold-node strips each, the switch's
  (shs, shr) beside one: extracted hs-shsb 0.45 fF against hs-shs 0.26 fF. nbias (ibias) took
  8.7 fF from sdb (drain straps under the gate lines) and 1.9 fF from col.
- Fix: hold straps moved to the middle of the switch fingers: S pedestal +0.28..+0.36 mV, R
  +0.35..+0.45 mV (fast and slow, three corners); sink drain straps on the low band, col down the left side under the vss rail:
  sink error 0.080% at tt (0.051..0.080% over the corners). The pedestals stay within their rows
  and S and R still differ by 0.1 mV (the R stubs cross the S lines).

### Load's diode joint left a notch by its vdd via
- What failed: drc of the pixel alone: m1.2 (KLayout, 1 place) and met1.2 (Magic, 6 places) at
  the load's vdd strip.
- Cause: the box joining the load's gate bar to its vdd strip ran 0.01 um past the strip's end,
  0.04 um under the via pad above it.
- Fix: the joint is two boxes, one along the bar and one up the strip, each ending where the
  other begins.

### Pixel 0's row-line ports narrower than metal 3
- What failed: drc of the core: m3.1 (KLayout, 15 places) and met3.1 (Magic, 25 places) at the
  left edge of pixel 0's slot.
- Cause: each row-line port was a 0.2 um square centred on the slot's edge; half of it stood
  outside the pixel's 0.3 um line.
- Fix: the port is a piece of the line at its full width, inside the slot.

### Moved sizes: reset risers too close, follower's vdd missed
- What failed: drc and lvs of the pixel alone with sizes moved in a copy of the schematic. Mrst at
  W/L 0.84/0.5: met2.2 (KLayout 2, Magic 17 places) between the rst and vrst risers. Msf and
  Msel at 4/0.5: 'port vdd lacks 1 nfet_g5v0d10v5 source/drain'. Mld at L = 4 and Mcap at
  W = 8 (two fingers) did not fit the 20 um pitch.
- Cause: the gate's riser sat at the middle of its bar, 0.4 um from the strip's riser once L was
  0.5; the follower's vdd via was placed at the vdd line's height, above a 4 um strip; the first
  diffusion stood 1.2 um from the slot's left edge, and a two-finger Mcap is 1.7 um longer.
- Fix: a gate riser keeps 0.51 um from its device's strip riser; a strip's pad stays on the strip
  and the riser climbs to its line; the left margin is 0.6 um, and every device keeps one finger
  (a wider device makes the row, and the pixel, taller). All 17 moved sets pass drc and lvs.

### Extracted core reads 22% less CVF than the schematic (core bench, tt)
- What was seen: cvf_core 30.3 uV/e- on the extracted core against 38.7 on the schematic (core
  bench, tt); 27.4 at ss_cold and 32.7 at ff_hot, extracted (limit 20).
- Cause: the drawn pixel adds 1.04 fF to pd (0.64 fF to ground, 0.13 fF to cs, multiplied by the
  CS gain) and 2.46 fF to g_sf (0.93 fF to ground) (extraction of the pixel alone). The
  extraction also gives a device whose two terminals share a net the whole net's diffusion again:
  pd carries 0.61 um2 of junction against 0.37 drawn, cs 5.75 against 3.60.
- Tried: the pd line on met1 instead of li: pd 1.10 fF, more than on li (1.04). Kept: li, the
  reset switch and its dummy beside the CS gate (pd 1.11 to 1.04 fF), the follower, Mcap and
  clamp 0.6 um apart (g_sf 2.54 to 2.46 fF).

## dsstage + outbuf: output wells, tracking window and crossings (2026-12-23)

### dsstage bench: the col stand-in was not the column's
- What failed: track_lag_fast was judged with a bench follower (W/L 10/0.5, gate through 2 kOhm),
  a 40 uA 1:1 sink, 0.3 pF of bus and col driven at all times. The column has the pixel's Msf and
  Msel (6/0.5 each), a 60 uA sink behind its steering switch, fifteen idle pixels with 54 fF of
  wire, and col floating between reads.
- Cause: the stand-in came before the pixel and colbias were sized.
- Fix: the bench now reads col from the pixel cell itself (rst, clamp and csen held high, g_sf
  stepped through the clamp from vclamp), the colbias cell (sink, vbp, vrst) with rsel and bias_en
  switched as the sequencer does, fifteen idle pixel cells and the core's and periphery's wire
  estimates on col, hs, hr and vbp. Seen with it: col falls 164 mV in 0.1 ns when rsel and bias_en
  fall (tt), so every read starts by re-tracking about 21 mV on Cs; the pedestal figures, which
  compare the held node with the steady col, now carry that residue (-0.10 to -0.13 mV at the
  three corners, against -0.04 to -0.07 before).
- Run: benches/dsstage.sp, tt / ss_cold / ff_hot, schematic.

### settle_fast missed at ff_hot once the follower wells were in outbuf
- What failed: with each follower's n-well as a kit pd2nw junction (well 28.55 x 52.46 um, about
  0.11 to 0.15 pF) and the 0.15 pF estimates out of the bench, error_fast read 0.514 mV at ff_hot
  (limit 0.5); 0.182 at tt, 0.174 at ss_cold; error_slow 0.292 / 0.191 / 0.073 mV. The worst read
  is the S sample of the 0 -> 2000 e- step, about 0.51 mV above the stretched run; the 2000 -> 0
  step leaves about -0.33 mV.
- Cause: Cs's tracking over P0 + P1 rings. The follower's gate (about 1.2 pF) ties hs to an output
  that follows through the follower's gm into 1.1 pF; with the pixel follower driving col and Cs,
  the pair has a complex pole pair that decays with about 2.8 ns at ff_hot, and 20 ns of tracking
  ends near its first overshoot (col 0.7 mV under its final level at 18 ns after the 170 mV step
  down of the dsstage bench). The decay is set by the followers (gate capacitance, output load,
  gm); the well adds to the load.
- Fix: the tracking window (next note). In these cells, only more follower current shortens the
  decay, and power_fast has about 37 uW left.
- Run: settling bench, ff_hot / tt / ss_cold, schematic; dsstage bench, ff_hot, schematic.

### track_lag_fast: three attempts in the cells, then the tracking window, open
- What failed: hs at hold against the settled col after the 170 mV step down, P0 + P1 = 20 ns:
  -0.42 mV tt, -0.05 ss_cold, -0.89 ff_hot (limit 0.05); at the crossings +0.76 (ss, 60 C, 3.0 V),
  -0.87 (ff, 60 C, 3.0 V), -0.31 (ff, -20 C, 3.6 V) (dsstage bench, schematic).
- Attempt 1, Cs and Cr: square units of 14, 16.5, 17, 18 and 19 um (0.79 to 1.47 pF a pair)
  against 15.6 um: -1.13, -0.42, -0.05, +0.93, +2.26 mV at ff_hot; at 17 um +0.62 tt and +0.93
  ss_cold. The size moves the phase of the ringing, not its decay, and costs slow mode: the held
  error of the slow S step at ff_hot grows from 0.41 to 0.60 mV at 17 um.
- Attempt 2, switches: W 8 and 16 (dummies at half width): -0.83 and -0.72 mV at ff_hot, with S
  pedestals of -0.51 and -1.65 mV (limit 1 mV). Ron is not the slow part.
- Attempt 3, followers: W/L 2000/0.5 (two instances, the same W L for the offset): +0.21 mV, held
  S error 1.57 mV (1.44 at W/L 1000/1), read tau 3.06 ns at ff_hot: gm/ID rises little and the
  gate capacitance stays. A smaller W L is barred by the offset: the hold network's own offset is
  0.63 mV fast, 0.66 mV slow (dsstage bench, tt, 30 seeds).
- Seen on the way, outside these cells (scratch copies, ff_hot): one more source unit a follower
  (100 uA): -0.63 mV for about 66 uW; the column sink at 100 uA: -0.84 mV; the pixel's Msf and
  Msel at W 12: -0.73 mV, with the held S error of the step up 0.48 mV (from 1.44).
- Fix: a longer P0 + P1 in fast mode (the bench's tsh_fast): 37.5 ns gives +0.015 / +0.008 /
  +0.010 mV at ff_hot / tt / ss_cold and -0.030 / +0.010 / +0.014 mV at the three crossings;
  35 ns leaves -0.051 mV at ss, 60 C, 3.0 V; 32.5 ns -0.081 there. At 25 ns the held S errors of
  the dsstage bench fall to 0.19 / -0.12 mV at ff_hot (1.44 / -0.90 at 20 ns) and 0.47 mV at
  most over the corners and crossings; at 20 ns the settling bench reads about 0.36 times the
  dsstage bench's worst held error (0.514 against 1.437 mV at ff_hot), so 25 ns is the window
  settle_fast needs. Open until the sequencer's P0 + P1 grows.
- Run: dsstage bench (scratch copies with the cells or tsh_fast changed), tt / ss_cold / ff_hot
  and the three crossings, schematic.

### Offset rows moved with the mismatch draws, not with the wells
- What failed: with the well junctions placed after each follower, offset_fast and offset_slow
  read 0.599 / 0.670 mV against 0.550 / 0.630 mV before the wells (offset bench, tt, 30 seeds,
  schematic).
- Cause: each pd2nw instance takes random draws of its own, so every device after it drew other
  values: seed by seed the offsets differed by up to 2.0 mV. The wells themselves do not move the
  offset: with them last in outbuf, the dsstage bench's two seeds read 0.446 / -0.298 mV against
  0.447 / -0.296 mV without them (dsstage bench, tt, 2 seeds, schematic).
- Fix: the wells are outbuf's last instances, so its devices keep their draws; the level
  shifters after it in the column still draw anew: 0.593 / 0.579 mV (offset bench, tt, 30 seeds,
  schematic). Seen on the way: the shifters' draws alone move single seeds by up to 0.9 mV
  (seed 5 against the run without the wells), so the offset depends on their mismatch too.

## front end (pixel, vrst replica, rstb driver)

### Reset pedestal of the opposite sign in the column (review C2)
- What failed: with rstb taken from the rst shifter's outb, the dummy turned on about 0.27 ns
  before rst fell, so its charge reached vrst through the still-open Mrst: pd ended 44 mV below
  vrst in the column at tt, where the pixel bench (both edges at one instant) put it 35 mV above.
- Cause: the shifter's pull-down side is the fast one, so outb rises before out falls.
- Fix: rstb comes from a thick-oxide inverter on the rst line itself (cells/rstbdrv.sp, NMOS
  stronger than PMOS, trip point under mid-rail), so rstb can only rise once rst has fallen past
  the trip point. The pixel bench, now driven through the shifters, reads rst below Mrst's
  threshold 0.24..0.55 ns before rstb reaches the dummy's, and pd 27..47 mV above vrst, at the
  three corners and the ten crossings (pixel bench, schematic).

### pixel bench: the cs tail read from the fast part of the settling
- What failed: tau_cs_tail_ns read 0.42 ns at tt with its three points 1.5..2.5 ns after rst.
- Cause: there the cs step of the dummy's turn-on still dominates; the slow mode (the clamp's and
  the load's resistance with Mcap) shows only later, at about 0.9 ns.
- Fix: the three points end at the clamp instant, as the row asks (0.91 ns at tt with the first
  cut's sizes; pixel bench, schematic).

### pixel bench: three warm-up reads left vclamp drifting
- What failed: the 0 e- read after 5000 e- read 47.6 e- off at col (tt), with vclamp still rising
  by about 1 mV a read.
- Cause: the bias DAC's vclamp (about 0.23 us) had not reached its running level under the clamp's
  charge draw after three reads.
- Fix: a frame of sixteen warm-up reads (record pixel:6:w16): 29.2 e- at col, 10.9 e- at the
  outputs, first cut's sizes (pixel bench, tt, schematic).

### CS stage out of headroom at ss, 60 C, 3.0 V (review C1)
- What failed: H3 -35.5 mV, CS current 15.3 uA, CVF at col 18.3 uV/e-, the 0 e- read after
  5000 e- 77.8 e- off at the outputs (pixel bench through the shifters, ss_cold at 60 C and 3.0 V,
  schematic, first cut's sizes).
- Cause: the diode load (nfet_g5v0d10v5 0.42/3) takes 2.77 V at 20 uA, so cs sits at 0.24 V and
  Mcs enters triode; its L of 0.5 um also gives it an output conductance of about a quarter of
  the load's at low Vds, so the gain falls fastest where cs is lowest. Shorter loads lift cs
  only by giving up gain (Vth + Vov with Vov setting the gain).
- Fix: a native load (nfet_05v0_nvt 0.42/3): the same gain from a Vgs about 0.6 V lower, cs at
  0.81..1.52 V over the corners and crossings, H3 551 mV at that crossing, CS gain 4.4..5.3
  (pixel bench, schematic). H2, which the higher cs spends, keeps 222 mV at ff, -20 C, 3.6 V.
- Tried and left: a cascode on Mcs (gate on vrst or vclamp) would take the Miller term off pd, but
  at 3.0 V and 60 C it leaves the cascode in triode with cs where the load puts it, and at 3.6 V
  the higher cs takes Mcap out of inversion (scratch .op/.ac deck of the pixel and colbias, ss
  and ff, schematic).

### CVF at col under the plan's floor once the pixel carries wire estimates (review C4)
- What failed: with 1 fF on pd and cs, 1.5 fF on g_sf and 0.1 fF pd to cs, the first cut gave
  27.5 uV/e- at col at tt and 11.9 at ss, 60 C, 3.0 V (scratch .op/.ac deck, small signal),
  against the 31.6 that leaves 30 at the outputs over outbuf 0.95.
- Cause: the Miller term of Mcs (about 4 fF of pd's 14 fF) and the g_sf estimate on a 15 fF Mcap.
- Fix: the native load (gain 4.4..5.3 with Mcs saturated), Mcap W 5 -> 8 (coupling 0.79..0.81),
  Msf W 6 -> 7, Mclamp W 0.42 -> 1.5, and the estimates derived from the pixel drawn at 20 um
  (g_sf 1.2 fF with Mcap's gate poly run on to Msf's gate, pd to cs 0.05 fF): 33.0 uV/e- at
  ss, 60 C, 3.0 V and 37.9 at tt (pixel bench, schematic).
- Seen on the way: Msf W 4 (coupling 0.84) left col 3 mV high at the S sample after an
  over-range read (49.8 e- at the outputs, tt): the follower pulls the bus down only near its
  final level, so W was raised, not lowered.

### Over-range recovery (review C6)
- What failed: the 0 e- read after 5000 e- read 77.8 e- off at the outputs at ss, 60 C, 3.0 V
  with the first cut's sizes (pixel bench, schematic).
- Cause: two parts, read apart on g_sf and on col. The bus: Cs holds the over-range S level and
  dumps it on col when shs closes, and col then falls with a time constant of about 4 ns (sink
  and follower), 2.5 mV high at the next S sample. The front end: the 2.5 ns reset leaves cs
  higher at rst's fall after an over-range read, and what is left of it at the clamp grows as
  exp(-t/tau(cs)); pd ending its reset a few mV short cancels (the next S sees the same pd).
- Fix: Msf W 7 (bus) and Mclamp W 1.5 (tau(cs)); with Mcap W 12 the front-end share reached
  -45 e- (tail 1.8 ns), with W 8 -10 e- (ss, 60 C, 3.0 V). At the outputs -25.7..+10.2 e- at the
  corners and crossings (pixel bench, schematic).

### reset_tau_cs: the cs tail stays over 0.5 ns (F3), three attempts
- What failed: the tail of cs before the clamp opens is 1.02..1.10 ns at the three corners with
  the sizes above (0.79..1.36 ns at the crossings), against 0.5 ns (pixel bench, schematic).
- Cause: the slow mode is the load's resistance (the CS gain over gm(Mcs)) plus the clamp's, times
  Mcap: the coupling that the CVF floor needs sets Mcap, and the gain sets the load.
- Attempt 1, Mclamp W 0.42 / 1.5 / 3 with Mcap W 8: 1.54 / 1.09 / 1.02 ns, CVF at col 38.8 /
  37.9 / 36.9 uV/e- (tt).
- Attempt 2, Mcap W 5 with Mclamp W 1.5: 0.72 ns tt, 0.91 ns at ss, 60 C, 3.0 V, where CVF at col
  falls to 29.2 (bound 31.6); Mcap W 4 with Mclamp W 3: 0.57 / 0.71 ns, CVF 30.2 / 26.5.
- Attempt 3, CS current 22.9 uA (Rped l=1) against 19.9 uA (l=3.8): 1.03 against 1.09 ns at tt;
  the current would have to triple for 0.5 ns at the same gain, past power_fast (1.186 mW at
  20 uA against 1.2).
- Runs: scratch copies of the pixel bench deck with the sizes swapped, tt and ss_cold at 60 C and
  3.0 V, schematic, with the load's gate still on vdd (on csen the tail moved by under 0.01 ns).
  Best figure at the three corners: 1.02 ns (ff_hot). Stays open.

### Settling with the native load's gate on vdd
- What failed: settle_fast 0.583 mV and settle_slow 0.686 mV at ss_cold, settle_slow 0.637 mV at
  ff_hot (settling bench, schematic), against 0.5 mV; the same sizes with the load's gate on vdd.
- Cause: with csen low the native load lifted cs by about 1.7 V and g_sf above vdd in every read;
  the zero read after a full-scale one then came out low against the stretched run, by an amount
  that moved with the simulator's step (slow-mode copy of the pixel bench at ss_cold, out_s of
  that read against an earlier zero read: -0.37 mV at 0.5 ns steps, -0.13 mV at 0.1 ns).
- Fix: Mld's gate on csen, at vdd while the stage is enabled, so that the load switches off with
  the stage and cs holds its level: -0.13 / -0.12 mV at 0.5 / 0.1 ns steps in the same copy;
  settle_fast 0.19 / 0.37 mV and settle_slow 0.11 / 0.43 mV at ss_cold / ff_hot (settling bench,
  schematic).

### Settling margin at tt narrowed with the new front end
- What failed (met, with less margin): settle_fast 0.074 -> 0.364 mV and settle_slow 0.135 ->
  0.442 mV at tt (settling bench, schematic; limit 0.5).
- Cause: at the real read rate the 2000 e- reads come out 0.4..0.6% smaller than in the stretched
  run: pd's signal is 0.4% smaller and the CS gain 0.3% lower, with pd's operating point 4 mV
  higher, from the kick that each reset gives vrst (2.6 mV) and from the reset left 4.5% short
  after a 23 mV step (scratch copy of the settling deck with the inner nodes saved, tt).
- Tried: vrst decoupling W 10 -> 40 (about 1 pF): 0.30 / 0.41 mV (same copy); not taken, as the
  rows hold at every corner without it and the area goes to the core's capacitors.

## Benches, measurements and sequencer (2026-12-23)

### noise bench: the slow mode's operating point read the fast mode's levels
- What failed: pin_err_slow_mv read 129.7 mV (col and hs 0.13 V off) while the fast mode read
  0.74 mV.
- Cause: the measures that took A's levels were named a_col and a_hs, the names of copy A's
  nodes; ngspice's meas writes its result as a vector of that name, so in the second pass v(a_col)
  was the fast mode's scalar and the measure found nothing, keeping its old value.
- Fix: the level measures are named l_*; pin_err_slow_mv 0.31 mV (noise bench, tt, schematic).

### noise estimate left out the noise held at the clamp openings (review C5)
- What failed: the estimate weighted every device by the S and R samples alone: 19.0 e- rms fast
  at tt, against 25.1 e- when the devices ahead of the clamp are weighted at their four instants
  (both clamp openings a frame apart, S and R) with a 16-read frame (noise bench, tt, schematic).
- Cause: the noise at cs when a clamp opens is held on Mcap until the next sample, so it does not
  cancel in S - R the way the follower's does; its 1/f part grows with the frame time.
- Fix: the noise bench splits the output noise at cs (cs's own spectrum times its transfer to
  out_s) and weights that part at the four instants, with the frame time a parameter of the post;
  the hold and clamp gains are read at 1 MHz, above the pins' corners (at 100 Hz the hold gain
  read low through its 1 GOhm pin). On the extracted core with the 70 ns fast read: 26.7 to
  27.9 e- rms against 30 (noise bench, three corners, an estimate).

### settle_fast and track_lag_fast: Cs tracked for 20 ns (sequencer)
- What failed: with the output followers' wells in outbuf, error_fast read 0.51 mV at ff_hot
  (limit 0.5) and track_lag_fast -0.89 mV (budget 0.05 mV), both in the held S value (settling and
  dsstage benches, schematic).
- Cause: Cs's tracking rings with a decay of about 2.8 ns that the output followers set; 20 ns of
  P0 + P1 ends near its first overshoot. The cells give no other lever inside the power margin.
- Fix: the sequencer's fast P0 + P1 is 40 ns (read 70 ns; the read phases stay 10 ns):
  track_lag_fast +0.014 mV and its hot, low-supply crossing +0.011 mV at ff_hot; error_fast
  0.15 mV at ff_hot (dsstage and settling benches, ff_hot, schematic).

### sequencer cases bench: a read cut off at the end of a scenario failed
- What failed: after the read length changed, two checks of the mode-pulse scenario failed:
  sample_r with one edge in the last read.
- Cause: the scenario stopped between the rise and the fall of that read's sample_r pulse.
- Fix: a read whose sample_r pulse has not ended when a scenario stops is not judged; 16247 checks
  pass (tb/sequencer_cases_tb.sv, Icarus).

### pixel bench: instants written for the 50 ns read
- What failed: on the 70 ns read, cvf_col read -0.0003 uV/e- and over_range -3000 e- (pixel bench,
  tt, extracted core).
- Cause: the bench's sampling instants and its charge times were constants of the 50 ns read.
- Fix: the timing records carry each mode's edge instants (tb_f_shs, tb_f_rst, tb_f_clamp,
  tb_f_shr and their slow twins, from the recorded RTL run), and the pixel, linearity, settling
  and core benches take their instants and charge times from them.

### timing records went stale after a change of their list
- What failed: a record added to BENCH_TIMING was missing (`there is no file
  build/timing/pixel.sp`) until build/timing was removed by hand.
- Cause: build/timing/.done depended on the sequencer and the scripts, not on the Makefile that
  names the records.
- Fix: the rule depends on the Makefile too.

## front end on the extracted core (pixel, vrst replica)

Runs are the pixel bench on the extracted core (`signoff sim signoff/column.toml pixel`, C-only
extraction of the drawn core), or scratch copies of one of its decks with the extracted netlist
edited where said, or `signoff extract` of the pixel alone.

### Reset pedestal over 70 mV and CS current over 25 uA at the high supply
- What failed: pd - vrst 60.1 mV at tt and 73.9 mV at ff_hot (limit 70); CS current 22.3 uA at
  tt, 25.17 uA at ff_hot and 27.15 uA at ff, -20 C, 3.6 V (limit 25); Mrst W/L 0.42/1 and the
  dummy on diffusions of their own, Rped l=3.8 (pixel bench, extracted core).
- Cause: the drawing adds 80 aF from rstb to pd and 34 aF from rst (about 20 mV of pedestal at
  3.6 V), and the pedestal grows with vdd, since the dummy's channel and overlap charge follow the
  rstb swing; vrst was trimmed against the schematic's smaller pedestal, so every corner ran high
  and the high supply highest. The rstb coupling lies along the dummy's own gate: the gate bar
  moved from 0.19 to 0.8 um off the diffusion took it from 80 to 75 aF, and the dummy's strips
  without metal 1 to 74 aF (extraction of the pixel alone).
- Fix: Mrst L 1 -> 1.5, so that its own channel charge at turn-off takes back more of the
  dummy's; Rped l=3.8 -> 2.2 for the smaller pedestal. With Rped unchanged the pedestal fell to
  26.2 mV at tt and the current to 18.5 uA at tt and 20.9 uA at ff, -20 C, 3.6 V. With Rped
  l=2.2: pedestal 25.6..29.6 mV and current 18.5..22.9 uA over the three corners and twelve
  crossings, 20.2 uA at tt (pixel bench, extracted core).
- Tried: Mrst W 0.6 (L 1.5), for a faster reset: pedestal -12.6 mV at ss, 60 C, 3.0 V (scratch
  copy, extracted netlist edited), below the row's floor.

### CVF at col under 31.6 uV/e- at ss, 60 C, 3.0 V
- What failed: 30.17 uV/e- (pixel bench, extracted core), with pd at 14.8 fF and the CS gain at
  4.34 there.
- Cause: Magic gives a device whose drain and source share a net the whole net's diffusion once
  more: the dummy's source carried 0.365 um2 of pd junction against 0.122 drawn, pd in all
  0.609 um2 against 0.365; and the wiring adds 1.04 fF on pd, of which 124 aF to cs counts
  (1 + gain) times. On g_sf the follower's gate overlap is the largest load after Mcap.
- Fix: Mrst and its dummy on one diffusion that shares their pd strip (pd junction 0.365 um2
  extracted, 0.244 drawn; pd wiring 0.94 fF), and Msf and Msel W 7 -> 6 (coupling 0.792 -> 0.807,
  CVF at col 31.94 -> 32.51 at that crossing, scratch copy with Rped l=2.2). The smaller pedestal
  also lifted cs there and with it the gain (4.34 -> 4.55 at 17 uA). CVF at col 32.36 uV/e- at
  ss, 60 C, 3.0 V and 32.4..40.0 over the corners and crossings (pixel bench, extracted core).
- Tried: Mcap in two fingers of 4 um: Mcap's extracted junction 7.66 -> 5.92 um2 (cs), but g_sf
  to vss 0.96 -> 1.38 fF; the vss rail's metal 1 cut under g_sf: -45 aF (extraction of the pixel
  alone). Neither taken.

### Over-range recovery past 40 e- at ss, 60 C, 3.0 V
- What failed: the 0 e- read after 5000 e- read -41.9 e- at the outputs (pixel bench, extracted
  core); with the new reset and Rped l=3.8, -43.0 e- at 17.0 uA.
- Cause: the front end (-46.8 e- on g_sf). At the clamp instant cs is still 22 mV from its level
  at the R sample in every read, and after the over-range read pd also ends its reset 5.9 mV short
  (Mrst, about 74 kOhm there, against pd's 14 fF in the 2.5 ns reset) and cs is 33 mV higher
  (scratch copy with extra measures). What the clamp leaves of that settling moves with the CS
  current: -43.4, -38.7, -37.3 e- at 16.9, 18.1, 18.6 uA (Rped l=3.8, 2.5, 2.0). vclamp itself
  moves 0.5 mV.
- Fix: the current from the trim above and Msf W 6: -36.0 e- at that crossing, -3.9..-36.0 e-
  over the corners and crossings (pixel bench, extracted core). The CVF row at the same crossing
  loses what the current gains here (31.84 uV/e- at 18.6 uA against 32.10 at 18.1, scratch
  copies), which sets Rped at l=2.2.

### reset_tau_cs on the extracted core, open
- The cs tail before the clamp opens is 1.17 / 1.24 / 1.24 ns at ff_hot / tt / ss_cold and
  0.90..1.54 ns at the crossings (pixel bench, extracted core), against 0.5 ns; it was 1.02..1.10 ns
  on the schematic. The extraction adds about 5.3 fF of wiring on cs and counts Mcap's cs
  junction twice (7.66 um2 against 4.64 drawn). The three attempts on the schematic stand
  (previous section); at ss, 60 C, 3.0 V the tail was 1.53 ns before the changes above and is
  1.54 ns after them.

## settling on the extracted core

### settle_fast and settle_slow read the simulator's integration error
- What failed: error_fast 0.97 mV at tt, error_slow 0.84 mV at ff_hot (settling bench, extracted
  core, ngspice's default reltol of 1e-3), against 0.5 mV; 0.36 / 0.44 mV at tt on the schematic.
- Cause: the figure is a fraction of a mV between two copies of the column whose pd and hold nodes
  float; at reltol 1e-3 the integration error alone read 1.26 mV (slow, tt, schematic). At 1e-4
  with the trapezoidal rule the bench read 0.36 mV fast at tt (extracted core), but the real-rate
  copy run alone read 0.67 mV at 1e-4, 0.65 at 1e-5, 0.64 with a ten times finer step and 0.69
  with gear: the two copies together had put 0.3 mV of error into the real-rate copy (scratch
  copies of the extracted deck, tt).
- Fix: the settling deck runs gear at reltol 1e-4: the whole bench then reads 0.68 mV fast and
  0.21 mV slow at tt (scratch copy of the extracted deck), in line with the copy alone. The fast
  figure is then a real miss (next notes).

### settle_slow: the slow reads started from an idle gap
- What failed: error_slow 0.543 mV at tt (settling bench, extracted core, reltol 1e-4).
- Cause: the recorded edges put 2 us with every line low between the fast and the slow reads, where
  the sequencer reads the invalid frame after a mode change. vclamp (the bias DAC's divider, about
  113 kOhm against 2 pF) relaxed to its idle level in that gap and then drifted by 0.06 to 0.3 mV a
  read over the seven measured slow reads (tau about 230 ns); the stretched reference settles
  within each of its reads. The whole S and R levels moved with it, read by read: the zero read
  after a full-scale one came out 0.41 and 0.54 mV low, while g_sf moved 0.05 mV from R to the
  next S (scratch copy of the extracted deck with pd, cs, g_sf, vrst, vclamp and col saved, tt).
- Fix: the recorded edges play the invalid frame as the sequencer does, 16 slow reads with no
  sample markers (two for the stretched record, whose reads each outlast the bias's settling).
  Settling bench, extracted core, tt: error_slow 0.223 mV; ff_hot 0.436 mV (trapezoidal rule,
  reltol 1e-4).

## vrst decoupling against the reset's kick

Runs are the settling and pixel benches on the extracted core (`signoff sim signoff/column.toml
settling|pixel`), `signoff run signoff/core.toml --only drc,lvs,pex`, or scratch copies of one pixel
run's deck with the extracted netlist edited where said (ss, 60 C, 3.0 V).

### settle_fast over 0.5 mV: vrst still high at the end of the fast reset
- What failed: settle_fast 0.68 mV at tt (settling bench, extracted core, gear at reltol 1e-4).
- Cause: each rising rst lifts pd by about 100 mV, and pd dumps that charge into vrst, which rose by
  about 20 mV and recovered in about 8 ns (about 30 kOhm against XCvr's 0.25 pF); the fast reset
  lasts 2.5 ns. So at the real rate pd reset to a vrst still about 15 mV high (cs 70 mV lower, CS
  gain about 1% lower), while the 10x stretched run's 25 ns reset let vrst recover: the 2000 e-
  reads came out about 0.65 mV small (scratch copies of the settling deck with inner nodes saved,
  tt). A copy with 2 pF more on vrst (five nfet_01v8 gates, extracted netlist edited) read 0.32 /
  0.30 mV fast / slow.
- Fix: two cap_mim_m3_1 units of 25.2 x 26 um (about 2.7 pF) from vrst to vss, over the vbp gate and
  the PMOS rows, on a vss bottom plate that joins the vss rail; the core keeps its height. A MIM
  costs no area there, where the thick gate (2.5 fF/um2) would need about 1000 um2 more and the thin
  one a gap in the thick-oxide marker. settle_fast 0.27 mV, settle_slow 0.22 mV at tt (settling
  bench, extracted core, Rped l=1.1); 0.29 / 0.22 mV with Rped l=0.7.

### Magic capm.11 at the vss stack above the vrst capacitor
- What failed: 2 of 'MiM cap spacing to unrelated metal3 < 1.34um (capm.11)' at the capacitor's top
  left corner (`signoff run signoff/core.toml --only drc`), with the bottom plate 0.2 um past capm.
- Cause: the vss rail's met1 to met3 stack of the first NMOS row stood 0.7 um above capm and stuck
  out of the rail; the plate and the rail are one net, but Magic checks the spacing by edges.
- Fix: the bottom plate runs 1.34 um further up, over that stack. KLayout and Magic clean.

### Reset pedestal halved: the CS current rose, over_range_x missed
- What failed: with the decoupling, pd ends 7.7..15.9 mV above vrst against 25.6..29.6 before (the
  rest of the old pedestal was the kick still on vrst when rst fell). Rped l=0.7, a first trim for
  the smaller pedestal: CS current 20.6 uA at tt, but over_range_x -42.7 e- at ss, 60 C, 3.0 V
  (18.9 uA, cvf_col_x 32.03 uV/e-; pixel bench, extracted core).
- Cause, in two parts (scratch copies, ss, 60 C, 3.0 V):
  - The reference 0 e- read's g_sf (S less R) steps from -0.48 to -0.23 mV between 18.60 and
    18.87 uA (between 18.18 and 19.11 uA without the MIM units); at reltol 1e-4 it reads
    -0.251 mV at 18.60 and 18.79 uA, so the step is the pixel bench's integration error at
    ngspice's default reltol: about 5 e- of the over-range figure (-42.7 e- at 1e-3 and -36.9 e- at
    1e-4, Rped l=0.7). The other scratch figures here are at the bench's own reltol.
  - The decoupling itself costs about 1.5 e- at equal current: the recovery read's g_sf (S less R)
    is -2.25 mV at 18.18 uA without the units and -2.30 mV at 18.14 uA with them. With the small
    vrst, the reset after the 5000 e- read took less charge into vrst, so pd ended about 0.8 mV
    lower (over_pd_short_mv 5.59 against 4.83), which made up for part of the cs tail after the
    clamp.
  - Below the step, over_range_x improves with the current and cvf_col_x falls: -46.6, -42.5,
    -40.0, -38.4, -37.4, -36.8 e- and 33.41, 33.11, 32.80, 32.56, 32.40, 32.30 uV/e- at 16.3, 17.0,
    17.7, 18.1, 18.4, 18.6 uA (Rped l=3.4, 2.6, 1.9, 1.4, 1.1, 0.9).
- Fix: Rped l=1.1, below the step: at ss, 60 C, 3.0 V 18.50 uA, -37.5 e-, 32.35 uV/e-; CS current
  20.1 uA at tt and 18.5..22.6 uA over the corners and crossings; every pixel row holds at tt,
  ss_cold and ff_hot but reset_tau_cs (pixel bench, extracted core). The margin on over_range_x,
  2.5 e-, is half the step: the figure needs the pixel bench at reltol 1e-4 to be trusted closer.

### over_range_x read -43.7 e- with the pixel bench at reltol 1e-4
- What failed: with `.options reltol=1e-4` in the pixel deck, over_range_x read -43.70 e- at ss,
  60 C, 3.0 V (`signoff sim signoff/column.toml pixel --corner ss_cold --at temp=60`, extracted
  core), against -37.5 e- at ngspice's default reltol of 1e-3.
- Cause: integration error, not the circuit. Scratch copies of that run's deck read -37.79 e- at
  reltol 1e-5 (50 ps step) and -37.93 e- at reltol 1e-4 with a 25 ps step; cvf_col 32.40 and
  32.39 uV/e-, the cs tail 1.54 ns in all three. The figure is a few tenths of a mV of S less R on
  a zero read, which the 50 ps step at 1e-4 and the default 1e-3 both move by several e-.
- Fix: the pixel deck runs at reltol 1e-5 (as long a run as 1e-4: about 110 s a corner). The
  converged figure, -37.8 e-, keeps 2.2 e- of margin to the 40 e- bound at that crossing.

## column sink cascode against the crossings' bias_en steps (2026-12-23)

### bias_sink missed at ss, 60 C, 3.0 V and ff, 60 C, 3.0 V
- What failed: the sink current error 0.42 % at ss, 60 C, 3.0 V and 0.17 % at ff, 60 C, 3.0 V
  against 0.1 % (colbias bench, schematic; the first `make crossings` run, see signoff/pending).
- Cause: the dump followers put sd at vdd - Vgs, which follows vdd one to one, while the column
  level follows vclamp. At these crossings sd steps at each bias_en edge, and the step couples
  through the legs' gate-drain capacitance straight into nbias.
- Fix: a cascode (nfet W/L 80/1) between the legs and sd. The legs' drains become the inner node
  sk, which the cascode holds still while sd steps. Its gate vcas is the ibias pin's level, 10 uA x
  Rref (2 x res_high_po l=12.5) above nbias, through an RC filter (4 x res_high_po l=12.5 into
  2 x cap_mim_m3_1 23.5 x 21 um). Dump followers W 0.42 / 0.76 -> 0.5 / 0.9, legs W 12 / 36 ->
  12.3 / 37.8 for the lower drain level. Results (colbias bench on the recorded edges, schematic):
  sink_err_pct 0.012 / 0.019 / 0.016 % at tt / ss_cold / ff_hot, 0.030 % at ss, 60 C, 3.0 V and
  0.013 % at ff, 60 C, 3.0 V. The column bias grew from 160 to 178 um tall.

### H5: the legs' margin the smaller one at ff, 60 C, 3.0 V
- What failed (met, with little margin): with Rref 2 x l=12.5 the legs kept 23.7 mV beyond the
  plan's 50 mV at ff, 60 C, 3.0 V, while the cascode kept 67.9 mV at its worst (ss, 60 C, 3.0 V)
  (pixel bench, extracted core).
- Cause: Rref sets how the headroom between col's lowest level and vss is shared: sk = vcas - Vgs
  of the cascode, and vcas is 10 uA x Rref above nbias.
- Fix: the reference and filter resistors l=13.5 (Rref about 29 kOhm): legs 36.8 mV at
  ff, 60 C, 3.0 V, cascode 49.9 mV at ss, 60 C, 3.0 V (`signoff sim signoff/column.toml pixel
  --corner ff_hot|ss_cold --at temp=60`, extracted core); bias_sink 0.012 % at tt, 0.034 % at
  ss, 60 C, 3.0 V and 0.013 % at ff, 60 C, 3.0 V (colbias bench, schematic); the column bias
  179.26 um tall. KLayout and Magic DRC clean, LVS matches.
- Seen next (`make crossings`, extracted core): with the kit's resistors low, Rref falls with them
  while the transistors' levels do not, and the legs kept only 4.4 mV at ss, low resistors, 60 C,
  3.0 V (cascode 116.5 mV there); with them high the cascode kept 49.9 mV at ss, 60 C, 3.0 V
  (legs 62.9 mV). The two margins always add up to about 115 mV at these crossings, so the
  resistors' spread is shared between them.
- Second fix: l=15 (Rref about 32 kOhm): legs 22.5 mV at ss, low resistors, 60 C, 3.0 V, cascode
  23.0 mV at ss, 60 C, 3.0 V, legs 56.5 mV at ff, 60 C, 3.0 V (pixel bench, extracted core, one
  run each); bias_sink 0.042 % at ss, 60 C, 3.0 V (colbias bench, schematic); the column bias
  180.76 um tall; DRC clean, LVS matches. A cascode gate that tracks the transistors instead of
  the resistors (a diode of the right W/L in place of Rref) would give both margins more room; not
  drawn.

### colbias bench: trapezoidal ringing read as sink current
- What failed: on the sequencer's recorded edges, the sink probe read 0.12 % high at the end of
  fast reads 19 and 20 (-15.334 uA against -15.353 uA quiet), 7 ns after bias_en fell. nbias
  itself moved by 22 uV, worth about 0.02 % (colbias bench, tt, schematic, trapezoidal).
- Cause: trapezoidal integration rang on nbias after each bias_en edge. The ringing's dV/dt
  through the probe's gate-drain capacitance is a current that only the probe's drain source
  carries.
- Fix: `.options method=gear` in the colbias bench. The probe then follows nbias and reads
  0.012 % (same run, gear).

### Layout: met1 spacing at the mode switch's gate contact
- What failed: 1 of 'm1.2' in KLayout and 4 of 'met1.2' in Magic at the gate via of leg B's mode
  switch, now in the cascode band (`signoff run signoff/core.toml --only drc,lvs`).
- Cause: the via's met1 reached 0.05 um below the gate bar, within 0.14 um of the switch's
  source and drain strips.
- Fix: the via is drawn over the bar and above it only. KLayout and Magic are clean and LVS
  matches (same command).

## Sizes tried in the blocks (moved from the cells' comments, 2026-12-23)

### lvlshift: latch PMOS width
- Failed: with latch PMOS W 0.8 the slow edge came 0.2 ns later against the fast one (more skew);
  with W 2 the shifter took 3 ns to switch at ss_cold, vdd 3.6 V, vdd18 lowered to 1.3 V.
- Cause: the latch PMOS both lifts the output inverter's gate and fights the pull-down.
- Fix: W 1.5: 1.8 ns at vdd18 1.3 V; 1.13 ns worst delay and 1.17 ns 10-90 % with 250 fF on shs and
  shsb (lvlshift bench, ss_cold, schematic).

### colbias: vbp decoupling
- Failed: with 1 pF on vbp (a PMOS gate 20/20 alone), the 100 mV output steps moved the outbuf
  source current by 0.32 % (colbias bench, slow, tt, schematic), against 0.1 % (F7).
- Fix: about 5 pF, a 40/20 PMOS gate and four MIM units split to the column's width.

### colbias: vrst decoupling
- Failed: with the 10/10 gate alone (0.25 pF), each rising rst kicked vrst by about 20 mV, which took
  about 8 ns to recover: settle_fast 0.68 mV (scratch copy of the settling deck, tt, extracted core).
- Fix: two MIM units of 25.2 x 26 um beside the gate: settle_fast 0.27 mV (settling bench, tt,
  extracted core).

## sequencer: stock flow and retiming (flow/run.sh, 2026-12-23)

### The first sequencer missed setup at ss_n40C_1v60 (review D4)
- What failed: through the stock flow with its own timing repair, the first sequencer kept
  -0.114 ns of setup slack at slow (row[0] to clamp_p, a full cycle) and -0.069 ns (row[0] to
  sample_s); hold at slow 0.499 ns, setup and hold at fast 0.916 and 0.159 ns, 0 route
  violations. Run: `flow/run.sh` on rtl/sequencer.sv of main at 6d338aa.
- Cause: each rising-edge flop decoded the next state itself: the row and cycle compares, the
  frame end, the next-state choice on run and mode, then the window compares of the next cycle,
  ten cells deep (three half adders of the incrementers among them) on a 5 ns path that also pays
  0.95 ns of clock-to-output and 0.35 ns of setup at 1.6 V and -40 C. The falling-edge flops
  decoded the same state again within half a cycle.
- Fix: the read's and the frame's last cycle are decoded a cycle ahead into flops (last_q,
  fend_q); each rising-edge line flop takes cycle c + 1's window from cycle c against constants,
  or cycle 0's value at a read start; each falling-edge flop copies its rising-edge flop. Every
  output is unchanged cycle for cycle: `make rtl-equiv` (400000 random cycles against
  tb/sequencer_ref.sv, 0 mismatches), `make rtl-test` (16247 passed), build/timing/*.sp identical
  to the first sequencer's. With the window compared as c + 1 >= lo, synthesis put an incrementer
  on the path and the worst register-to-register slack at slow was 0.325 ns; comparing c against
  lo - 1 gave 0.873 ns (cyc[3] to fend_q). Flow after the fix: the tightest path is the csen
  output against its half-cycle port budget.

## settling bench: a looser reltol to shorten CI (settling bench, tt and ss_cold, 2026-12-23)
- What failed: to cut the bench's 17 minutes a corner, a scratch copy ran at reltol 3e-4 (gear):
  11.6 minutes, but settle_fast read 0.443 mV at ss_cold against 0.273 mV at reltol 1e-4 (tt:
  0.222 against 0.224; settle_slow at tt 0.268 against 0.211).
- Cause: integration error of the same order as the figure, as at the default reltol.
- Fix: none taken; the bench stays at reltol 1e-4. Only its stretched record's warm-up was cut to
  four reads (the same figures within 1 uV: 0.2244 / 0.2114 mV at tt, 0.2729 / 0.0902 mV at
  ss_cold), which saved little, as the cost lies in the real-rate copy's edges.

## real-number model and its bench (2026-12-23)

### The model's reads came one read late
- What failed: the first model read (tb/model_read_tb.sv, hand-set tt parameters) showed each read's charge in the read after it.
- Cause: the bench set q_e on rsel's rising edge, the instant at which the model read it: a race.
- Fix: the model reads q_e 10 ps after rsel rises, so a driver may set it on that edge.

### Icarus would not pass the parameter file's name
- What failed: tb/model_read_tb.sv did not elaborate: "Unable to bind variable `PARAMS'".
- Cause: Icarus 13 binds no override of a typed `string` parameter by another parameter (a literal works).
- Fix: PARAMS is an untyped parameter holding a string, in the model and its benches.

### The first transistor read was too long and read past its end
- What failed: the model bench at tt spent 217 s in its transistor read (reltol 1e-4, 0.2 ns step), against about 4 minutes for the whole bench, and stopped: the last read's held level lay outside the record.
- Cause: the solver tolerance; the held level of a read is taken just before the next read, which the last read has not.
- Fix: reltol 1e-3 (the compared pattern's CVF reads 37.30, 37.04 and 37.09 uV/e- fast at 1e-4, at 1e-4 with a 0.5 ns step, and at 1e-3: within 0.7 %), no held level on the last read: 109 s (model bench, tt).

### alpha and the read tau from a 0 e- read's own settling
- What failed: at tt the fit read alpha 0.50 and found no read tau ("out_s does not settle": the output's error changed sign within the read phase).
- Cause: while out_s is read, the clamp lifts col by 67 mV, which reaches the held hs through the off switch (+2.4 mV): the hold's own settling is buried under it.
- Fix: 10 fC into hs after the hold of a 0 e- read, against the reference 0 e- read, as the dsstage bench does: alpha 0.536 and read tau 2.59 ns fast at tt (dsstage bench, schematic: 0.549 and 2.69 ns).

### Tracking tau from one instant
- What failed: hs had 46 % of its step left 5 ns after select (fast, tt): a first-order tau of 8 ns, while hs sat on col at the S sample.
- Cause: col itself slews for the first nanoseconds; one instant folds that delay into the tau.
- Fix: the share left at two instants (5 and 10 ns fast, 10 and 20 ns slow): 4.0 ns fast at tt.

### Model INL 2.5 % in fast mode
- What failed: model_inl_fast_pct 2.50 at tt (model bench).
- Cause: the sweep's first read followed the 30000 e- over-range read, and the model clipped only at the CS stage (1.38 V of cs), while the transistors' bus saturates first: the model read 919 mV for that read against 846 mV and remembered 2.5 mV of it in the next read.
- Fix: a 0 e- read before the sweep, and the bus's clip level col_clip from the over-range read: 848 against 846 mV, INL 0.18 % fast at tt.

### Mismatch draws from consecutive seeds
- What failed: 1000 draws of $dist_normal seeded 1..1000 gave a sigma of 0.934 of the nominal one, with a correlation of -0.07 between neighbours (-0.28 with scrambled seeds).
- Cause: the generator's first output after a seed follows the seed.
- Fix: splitmix64 of the seed and a Box-Muller pair: 0.505 mV for a 0.517 mV sigma, neighbour correlation -0.0004 (`make records`, tt).

### The model fault's first slip broke the layout
- What failed: Men's L from 0.5 to 5 um (the first candidate for the model-moving fault): `make layout` stopped, the pixel's left devices ran into the select switch.
- Cause: the layout is drawn from the netlist's sizes, inside a fixed pitch; a fault that fails to build is no catch.
- Fix: Men's width from 6 to 0.6 um: model CVF 28.1 uV/e- fast at tt, under the 30 uV/e- floor, cvf_error_pct 0.46 % (model bench, tt).

## sequencer bench and reset test (2026-12-23)

### Calibration read the model's memory of the previous charge
- What failed: the fast-mode calibration line missed its own reads by up to 64.5 e- (sequencer
  bench, model/params/tt.params as first committed). The reads were 0, 1000, 2000, 500, 1500, 0,
  2000, 250, 1750 and 1000 e-, in that order, once each.
- Cause: the model carries part of each read's CS step into the next read: cs still holds
  exp(-t_clamp / tau_cs) of it when the clamp opens. In scrambled order, that share entered the
  fit as error.
- Fix: each calibration charge is read three times, and only the last read is kept. The worst
  residual is 0.0 e- in both modes (same run).

### The reset dropped reads that were only missing a sample
- What failed: with sample_r undriven, one expected read was counted "missing" instead of
  "without sample_r" (tests/test_rtlbench.py, stub model).
- Cause: at a reset, the bench dropped every recorded read that had no sample_r, not only the
  read in progress. The reference drops only the read in progress.
- Fix: a reset drops only the last read started, on both sides. The case gives 270 reads without
  sample_r.

### Fast misreads on the hand-set model parameters
- What failed: `failures = 27` (`signoff sim signoff/column.toml sequencer --corner tt`, merge of
  the model's first commit 2c6ad1f with model/params/tt.params hand-set). All 27 are valid fast
  reads, off by 40.6 to 200.3 e-, each one after a read of a quite different charge. For example,
  75 e- read as -125.3 e- after 3993 e-, and 278 e- read as 86.3 e- after 4026 e-. Slow mode and
  every valid flag, row and read count are right.
- Cause: the model lets cs settle from rst's fall, with tau_cs = 1.7 ns, for the 5 ns to the
  clamp in fast mode. It then keeps exp(-5 / 1.7) = 5.3 % of the previous read's step, or about
  265 e- after 5000 e-. On the transistors, the 0 e- read after 5000 e- is -13.1 e- at tt
  (over_range row, extracted core). That is a share near 0.26 %, close to exp(-7.5 / 1.2): cs
  starts to settle when pd is reset at rst's rise, 2.5 ns before rst falls, with the measured
  tail of about 1.2 ns.
- Effect of tau_cs alone (same bench, model otherwise unchanged): 5 failures at 1.2 ns, none at
  1.0 ns or 0.84 ns.
- Fix: none in the sequencer or the bench. The model bench fits tau_cs to the transistor read of
  the extracted core. With its fitted model/params/tt.params (tau_cs 0.85 ns), the bench counts
  `failures = 0`, and the worst valid read is 12.2 e- off in fast mode and 3.6 e- off in slow
  mode (same command, merge of the model's commit 9a426af).

## noise estimate: the clamp's own transfer at its openings (2026-12-24)

Runs are `signoff sim signoff/column.toml noise` at the corner named (whole column, extracted
core, schematic periphery), or the same bench on a scratch configuration without the core's
layout (schematic), or a scratch copy of a bench deck; every noise figure is an estimate.

### noise bench: each clamp opening weighted through cs's transfer to out_s
- What failed: the post multiplied cs's .noise spectrum by the transfer from cs to out_s (Mcap,
  the pixel follower, the bus, the hold network and the output follower, a band of a few tens
  of MHz) and weighted that one product at all four instants. At each clamp opening, though,
  cs's noise is held on Mcap through the clamp's own network, about 180 MHz wide, and the held
  step reaches the output in full at the next S or R sample: the band between the two was
  dropped from both clamp samples. The estimate read 26.4 / 25.7 e- rms at tt (fast / slow).
- Fix: the bench also holds the column at the clamp's release (clamp on, shs off, pd pinned at
  its level there) and takes, from a current into cs, the level that the clamp leaves on Mcap
  (cs less g_sf over Mcap's coupling, which is the charge that g_sf keeps). The post takes the
  devices ahead of the clamp as one current into cs (cs's noise over its impedance, with Men's
  4kT/Ron) and weights it by the complex sum of the four instants, S and R through cs's
  transfer to out_s, each clamp opening through the held transfer times cs's gain to out_s at
  1 MHz (tests/test_measure.py: a single pole, a delay and its sign, the old weighting's
  answer). The same circuit then reads 29.57 / 30.66 e- at tt and 31.67 / 32.96 e- at ss, 60 C,
  3.0 V; the held band reads 176 / 178 MHz at tt and 148 MHz there (noise bench, tt and ss_cold
  at 60 C and 3.0 V, extracted core). Rows noise_fast_hot_low and noise_slow_hot_low now run at
  that crossing.

### noise bench: 1.8 V sources on the shifted clamp, shs and mode lines
- What failed: the first run with the clamp state read a conversion factor of 10.8 uV/e- and a
  gain of 0.24 from g_sf to out_s, against 36.6 uV/e- and 0.82 (noise bench, tt, extracted core).
- Cause: the new 1.8 V sources of copy B's clamp and shs lines were named b_clamp and b_shs, the
  names of the shifters' 3.3 V outputs, so they held those lines at 1.8 V and the S switch
  conducted weakly. The mode source had always been named so: in slow mode it held the shifted
  mode line at 1.8 V (its operating point still matched the transient within 0.18 mV).
- Fix: the sources drive the shifters' inputs (b_clamp_i, b_shs_i, b_mode_i).

### noise bench: the clamp state's pin levels were the S state's corrected pins
- What failed: pin errors of 80 mV on g_sf and 31 mV on cs at the clamp (noise bench, tt).
- Cause: the clamp-state levels were kept in variables named lv_pd_c and lv_g_c, the names that
  the S state already used for its leakage-corrected pins, which overwrote them. A scratch copy
  of the deck read g_sf 2.1988 V 1 ns before the clamp opens, where the variable held 2.1196 V.
- Fix: names of their own. pd and g_sf then match the transient within 0.02 and 0.9 mV; cs is
  not pinned and is still settling from the reset when the clamp opens (9 mV from its level in
  the operating point at tt), so it is printed, not counted.

### Input noise over 30 e- rms with the clamp counted right, open (three attempts)
- What failed: 29.57 / 30.66 e- rms at tt and 31.67 / 32.96 e- at ss, 60 C, 3.0 V, fast / slow
  (noise bench, extracted core), against 30. At tt in fast mode cs's noise held at the two clamp
  openings is 25.1 e- of it, the same noise sampled at S and R 13.2 e-, the clamp's kT/C 11.6 e-,
  the column path 4.2 e-, Men 3.5 e- and the hold capacitors 2.2 e- (each share alone).
- Cause: what the clamp holds on Mcap is the CS stage's noise current into cs (Mcs, its load and
  Men) over the clamp's own band, about 150 to 180 MHz, set by Mcap with cs's output resistance
  and Mclamp's on-resistance. Referred to pd it falls with the CS gain and with the capacitance
  on cs, and it grows with pd's capacitance. Every lever moves a row that holds now or the cs
  tail (reset_tau_cs, 1.245 ns at tt, a listed miss that may not grow by more than a tenth): a
  narrower band (larger Mcap, narrower Mclamp) lengthens the tail; a wider or longer Mcs loads
  pd and takes CVF at col; more CS current is bounded by cs_current (15..25 uA) and power.
- Attempt 1, a cascoded CS stage: a native cascode (W/L 6/0.9) between Mcs and cs on a new bias
  line from the column bias (its own replica and an RC filter there), with Mcs W 3, Mcap W 4.5,
  Mclamp W 0.7, Mrst L 1.2 (for H2 at ff, -20 C, 3.6 V) and Rped l=2.0; the core drawn and
  extracted again (pixel 20 x 9.26 um, core sign-off clean). 29.94 / 31.06 e- at ss, 60 C,
  3.0 V, but the cs tail 1.42 ns at tt (+14 %) and the zero read after over range -48.0 e- at tt
  and -68.8 e- at ss, 60 C, 3.0 V against 40 (noise and pixel benches, extracted core). Left
  out.
- Attempt 2, a narrower clamp band: Mcap W 8 -> 9 and Mclamp W 1.5 -> 1.0: 30.13 / 31.42 e- at
  ss, 60 C, 3.0 V; cs tail 1.46 ns at tt (+17 %). With Rped l=0.5 for 0.65 uA more CS current:
  30.23 / 31.50 e-, tail 1.45 ns. Left out (scratch copies of the noise and pixel benches' decks,
  the extracted netlist edited where said).
- Attempt 3, more gm and area in Mcs: Mcs W 2 -> 3 (its replica in the column bias W 1 -> 1.5):
  31.15 / 32.22 e- at ss, 60 C, 3.0 V, cs tail 1.12 ns at tt, but CVF at col 31.63 uV/e- at that
  crossing against 31.6. Mclamp W 1.0 alone: 31.10 / 32.37 e-, tail 1.32 ns at tt (+5.8 %), every
  pixel row met. Neither brings a row under 30 e-; both spend the margin of a row that holds now
  (CVF at col, or the tail) for about 0.6 e-, so neither is taken (same scratch decks).
- Where it stands: the circuit is unchanged. The noise rows that miss stay in signoff/pending
  with their figures from the CI run.

## datasheet: the wait after power-up, large hits, the output range and rows (2026-12-24)

### No wait after power-up before rst_n is released
- What failed: the datasheet gave no time between power-up and the release of rst_n. Start-up
  runs (scratch copies of the column bench's decks at tt, ss_cold and ff_hot: vdd and vdd18
  ramped together from 0 in 100 ns, no initial condition, rst_n released a wait after the ramp,
  the pattern shifted with it, the extracted core and the sequencer in the run; each read compared
  with the same read of the column bench's own run at that corner, fast mode): the worst valid read
  of the first valid frame was 86 / 144 / 34.5 e- off (tt / ss_cold / ff_hot) with a wait of
  0.2 us, 124 / 196 / 55 e- with 0.1 us, 4.9 / 11.1 / 2.2 e- with 1 us, and 0.2 / 3.2 / 1.7 e-
  with 2 us (0.1 / 3.4 / 1.7 e- with 3 us, the comparison's own floor). In slow mode from the
  start, at tt: 9.4 e- with 0.2 us, 0.6 e- with 1 us, 0.2 e- with 3 us.
- Cause: vbp's decoupling returns to vdd, so vbp starts at vdd and comes down only once nbias is
  up; at tt vbp is within 1 mV of its level 1.6 us after the ramp and within 0.1 mV after 2.0 us.
  The bench's vclamp divider (three res_high_po, 2 pF) is within 1 mV after 2.1 us and 0.1 mV
  after 2.6 us. One warm-up frame (1.12 us fast) does not cover that.
- Fix: the datasheet asks for rst_n low at least 3 us after vdd and vdd18 are in range, says
  that a shorter wait makes the first valid frame read wrong, and that a slower vclamp source
  adds its own settling.

### Over range, output range and rows stated wider than the column is
- What failed: the datasheet said that the read after any charge past full scale is back within
  40 e- of zero, that out_s and out_r span about 1.9..2.3 V, and that you route the row lines of
  an array from row[3:0]. Runs of the whole column outside the project's benches (not repeated
  here) read the read after a 10000 e- hit wrong in slow mode and after 30000 e- in both modes at
  tt, and the outputs from 1.72 V (ss, 60 C, 3.0 V) to 2.47 V (ff, -20 C, 3.6 V) with a
  0..5000 e- pattern; the column ties the row lines of pixels 1..15 low inside.
- Cause: the over-range sentence generalised the over_range rows, which use 5000 e-; the range
  was read off a tt run; the row sentence described an array that the column is not.
- Fix: the over-range sentence is narrowed to 5000 e- and says that larger hits fail; the output
  range is given at tt with the corners' reach beside it; the row sentence is withdrawn: the
  column reads pixel 0 alone.
