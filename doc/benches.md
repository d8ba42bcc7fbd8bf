# Benches

What each bench of signoff/column.toml does, in more words than its deck's header. Each
is a plain ngspice deck in benches/ that reads the sequencer's recorded edges from build/timing/
(made by `make build`); the model, sequencer, reset and flow benches are command benches, described
in the datasheet. You run one bench at one corner with `make sim BENCH=name CORNER=tt`.

## colbias

colbias bench: column bias with its real loads, driven by the sequencer's edges, fast then slow mode.

Lines: the sequencer's recorded edges (build/timing/colbias.sp: a frame of sixteen fast warm-up
reads, twenty fast reads, the invalid slow frame after the mode change, twenty slow reads) through
the kit's buffers on vdd18 (lines18) and one level shifter a line (lvlshift), with rstb from
rstbdrv, as in the column.
Loads: col carries one pixel (its follower is the column's source; 0 e-, sensor on pd), an
estimate of 50 fF of bus wire and the sampling stage estimate of the pixel bench (two nfet
switches W/L 4/0.5 into 1.02 pF cap_mim_m3_1 each). hs and hr drive outbuf, whose 9 + 9 PMOS
sources load vbp, into 1 pF each. One more unit as outbuf's, the probe, has its drain held at
2.0 V: its current shows what vbp does to outbuf.
The sink's gate disturbance is read the same way on a probe copy of sink leg A (nfet W/L 12.3/4,
gate on nbias, drain held at 1.0 V).
Errors: at the S sample (shs falls), the out_s read instant (end of its read phase), the R sample
(shr falls) and the read's end (sample_r) of reads 19 and 20 of each mode, each 0.1 ns before
the sequencer's edge (tb_* of the record), against the quiet value of the same mode: the
operating point with every line low (fast: t = 0; slow: the same with the mode line held high,
computed after the transient). Printed: the worst of the eight instants. vbp_err_pct is the error
of vbp itself in % of vbp (the architecture plan, section 4: vbp within 0.1%); ibp_err_pct is the
stricter one, the probe unit's current in % of its quiet current; sink_err_pct is the sink
probe's current in % of its quiet current.

## column

column: the whole column reads a charge pattern in both modes, sequencer in d_cosim.

The main function (architecture plan, section 5): the whole column as transistors, its
sequencer (rtl/sequencer.sv) running in ngspice through d_cosim (Icarus), its outputs through
100 ps bridges and sky130_fd_sc_hd buffers on vdd18 into the level shifters.
Timeline, from the sequencer's own timing (the first read starts 32.5 ns after time 0 with the
clock and reset below; a read is 70 ns fast, 125 ns slow; a frame is 16 reads):
```
  frame 1 fast (valid low after reset), frame 2 fast: the pattern 0, 500, 2000, 0, 1000, 2000,
  250 e- in reads 0..6, zeros after; the mode pin goes slow in the middle of read 3 of frame 2
  (the sequencer must keep fast timing to the frame's end, with valid high);
  frame 3 slow (valid low after the mode change), frame 4 slow: the same pattern in reads 0..6;
  the mode pin goes back to fast in the middle of read 3 of frame 4; the run ends after read 8.
```
Each charge is a 2 ns current pulse into pd0 in P4 of the read before the one that reads it.
The post (benches/post/figures.py column) pairs sample_s and sample_r, sorts the reads into
modes by their phase length, fits a line per mode through every read marked valid, and counts
a misread for each read off that line by more than 40 e- (2% of full scale), each valid read
of unknown timing, and each read missing against 16 fast and 9 slow valid reads.

## core

core: conversion factor of the core at its hold nodes, fast mode.

Pixel 0 is read three times with the sequencer's recorded edges (0, 2000, 0 e-) through the
kit buffers and the level shifters; the core's hold nodes carry the output followers' inputs
and col the twelve idle pixels of the column. cvf_uv_per_e is the 2000 e- read's hs - hr
against the mean of the zero reads around it, per electron.

## dsstage

dsstage bench: hold network (dsstage, outbuf) on the column bus.


## linearity

linearity: conversion factor and nonlinearity from 0 to 2000 e-, both modes, the RTL's own edges.

The column (benches/lib/colbench.sp) driven by the sequencer's recorded edges (after a frame of
warm-up reads that carry no markers)
(build/timing/both.sp, made by scripts/benchtiming.py from rtl/sequencer.sv) through the kit's
buffers; nine fast reads, then nine slow ones. Reads 0..2 of each mode settle (no charge: the
bias DAC's vclamp and the column's start-up need them); reads 3..8 carry 1000, 0, 2000, 250, 1500, 500 e- (scrambled, so that a read's memory of the one
before shows as nonlinearity). Each charge is a 2 ns pulse into pd0 in P4 of the read before.
The post (benches/post/figures.py linearity --skip 3) fits signal = a + CVF x charge per mode:
CVF is the slope, INL the worst residual over the fitted full scale (2000 e-).

## lvlshift

lvlshift bench: the eight level shifters of the column, each driven by a kit buffer and loaded as in the column.

Each line: a 100 ps source edge through 200 ohm into sky130_fd_sc_hd__buf_2 on vdd18 (lines18
of benches/lib/digital.sp, as in the digital drive), then the shifter, then its column load.
Line loads (out / outb): the gates they drive in cells/pixel.sp, dsstage.sp and colbias.sp as
they stand (W/L in um), plus a wire estimate: 100 fF for a line that runs up the column (the
row lines and the sampling lines), 30 fF for a local one, 5 fF for an unused output.
```
  rst      Mrst 0.42/1 + rstbdrv + 100 fF     / 5 fF (rstb comes from rstbdrv, on rst)
  clamp    Mclamp (native) 0.42/0.9 + 100 fF  / 5 fF
  csen     Men 6/0.5 + 100 fF                 / 5 fF
  rsel     Msel 6/0.5 + 100 fF                / 5 fF
  bias_en  Mon 4/0.5 + 30 fF                  / bias_enb: Moff 0.42/1.7, MoffB 0.42/1.4 + 30 fF
  shs, shr switch 4/0.5 + 100 fF              / shsb, shrb: two half-size dummies 2/0.5 + 30 fF
  mode     30 fF                              / modeb: 4/0.5, 2/0.5, 1/0.5 + 30 fF
```
Each gate load is the kit device with source and drain at vss (full oxide capacitance when on).
All eight lines switch together (worst supply bounce): in rises at 5 ns and falls at 15 ns.
The shifters have their own supply sources (vddls, vd18ls) so that their current is measured
apart from the buffers'.
Figures (ns from the shifter input at vdd18/2 to the line at vdd/2):
```
  t_rise_ns     worst delay of a rising line edge (out on in rising, outb on in falling)
  t_fall_ns     worst delay of a falling line edge
  skew_ns       spread of all 32 line delays (both edges, out and outb, eight lines): the bound
                for the gap between edges of different lines (architecture plan, section 2)
  skew_edge_ns  worst spread over the eight lines of one edge of one output
  slew_ns       worst 10-90% transition time of a line
  i_rest_na     current of the eight shifters from vdd and vdd18 at rest, worst of both states
  rest_err_mv   worst distance of any out or outb from its rail at rest (t = 0+, 14.9, 24.9 ns)
  rstb_delay_ns rstbdrv: rst falling through vdd/2 to rstb rising through vdd/2 (rstb loaded by
                the dummy 0.42/0.5 + 100 fF); the edge order against Mrst is the pixel bench's
```

## noise

noise: input noise of the column, an estimate from .noise plus kT/C, both modes.

Copy A runs the column with the sequencer's recorded edges; copy B is held at A's S instant
with pd0 and g_sf pinned at A's levels through 1 GOhm, and then at A's clamp release (clamp on,
shs off, pd0 and g_sf pinned at A's levels there); copy H is the sampling stage and the output
followers alone. In the S state the deck writes the output noise, the noise at cs, cs's
impedance and its transfer to out_s, and Men's transfer to cs; in the clamp state, the level that
the clamp holds on Mcap per unit current into cs (cs less g_sf over Mcap's coupling, measured at
1 MHz). The post (benches/post/figures.py noise) takes the devices ahead of the clamp as one
current into cs and weights it at the four instants that hold it: the S and R samples through
cs's transfer to out_s, both clamp openings, a frame apart, through the clamp state's transfer
times cs's gain to out_s at 1 MHz, all added as phasors before the integral. The rest is
weighted at the S and R samples; the frame time is a parameter of the post. The kit's fully-on
nfet_g5v0d10v5 gives nan thermal noise in .noise: Men's share is added as 4kT/Ron through its
transfer to cs.

  enc_MODE_e              the estimate, e- rms
  enc_MODE_cs_clamped_e   the CS stage's noise held at the two clamp openings, alone
  enc_MODE_cs_sampled_e   the same noise at the S and R samples, alone
  clamp_band_MODE_mhz     where the held level per volt at cs falls by 3 dB
  pin_err_MODE_mv         worst pin error at S and, for pd and g_sf, at the clamp's release

## offset

offset: residual offset of the column, output-referred, no trim, both modes.

The column (benches/lib/colbench.sp) driven by the sequencer's recorded edges (after a frame of
warm-up reads that carry no markers)
(build/timing/short.sp: three fast reads, then three slow ones) with no charge. The figure is
out_s - out_r of the third read of each mode (the first two settle), at the end of P4; signoff
runs it over 30 fixed mismatch seeds and judges the sigma. The post is
benches/post/figures.py offset.

## pixel

pixel bench: pixel 0 of the core, driven through the level shifters by the sequencer's edges.

Reads (fast mode, after a frame of sixteen warm-up reads): 0: 0 e- (settles), 1: 0 e- (the reference read),
2: 2000 e-, 3: 1000 e-, 4: 5000 e- (over-range), 5: 0 e- (recovery). Each charge is a 2 ns pulse
into pd0 in P4 of the read before. Instants, ns from a read's start, each 0.1 ns before the
sequencer's edge (tb_f_* of the timing record): S sample (shs falls), reset level (rst falls),
clamp (clamp falls), R sample (shr falls), out_s and out_r at the ends of their read phases.
The core sits at the deck's top level, so that its inner nets keep their paths once it is
extracted; nothing is inserted inside it. The CS current and the margins come from probe devices
at the transient's node voltages, in an operating point after the transient.

## power

power: average power of one column from vdd and vdd18, both modes, over ten read cycles.

The column (benches/lib/colbench.sp) driven by the sequencer's recorded edges (after a frame of
warm-up reads that carry no markers)
(build/timing/long.sp: eleven fast reads, then eleven slow ones) with no charge. The kit buffers
that stand for the chip's logic draw from their own supply (vdd18d) and are not counted; the
column's vdd and vdd18 pins are, over reads 1..10 of each mode (read 0 settles). The bias
DAC's vclamp divider is the bench's and draws from vdd: it is counted too (a share of the
chip's DAC for one column would be less).

## settling

settling: output error at the end of each read phase against the same read with every phase.

stretched 10x, both modes, into 1 pF per output.
Two copies of the column (benches/lib/colbench.sp) in one run: one driven by the sequencer's
recorded edges (build/timing/settle.sp: seven fast reads, then seven slow ones), the other by the
same RTL run with its clock stretched 10x (build/timing/settle_x10.sp). Reads 3..6 of each mode
carry 2000, 0, 2000, 0 e- (full-scale steps both ways); reads 0..2 settle (each record also
starts with warm-up reads that carry no markers: 48 at the real rate, as at ss_cold the outputs
still drift by about 0.13 mV a read after one frame, and 4 in the stretched record, whose bias
settles within its first 3 us). The post (benches/post/figures.py
settling --skip 3) takes the worst of out_s at the end of P2 and out_r at the end of P4 against
the stretched copy, read by read, each taken from the last settling read (zero charge) of its
own copy: what the read rate alone moves (the bias DAC's vclamp droops more at the higher rate,
shifting both outputs together) is not settling, and is printed apart as rate_shift_<mode>_mv.


# Bench library (benches/lib/)

## digital

seqdrive: the sequencer (rtl/sequencer.sv, compiled by `make rtl` to build/rtl/sequencer.vvp)
runs in ngspice's d_cosim (Icarus). Its four inputs are read through adc_bridges at vdd18/2;
its outputs leave through dac_bridges with 100 ps edges, and each of the eight control lines
then passes a kit buffer sky130_fd_sc_hd__buf_2 on vdd18 (lines18), as it would in the chip's
digital block. Every bridge's delays are set here (XSPICE defaults to 1 ns).

```
  Xseq clk rst_n mode run rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
  +    sample_s sample_r valid vdd18 vss seqdrive
```

```
  inputs   clk rst_n mode run           analog 0 .. vdd18 (rst_n must stay low over at least
                                        two rising clock edges: the reset is asynchronous but
                                        d_cosim starts with rst_n already low, so only a clock
                                        edge applies it)
  outputs  rst_i .. shr_i               the seven timing lines, buffered, 0 .. vdd18
           mode_i                       the registered mode (the sequencer's mode_q), buffered
           sample_s sample_r valid      markers, buffered like the lines, 0 .. vdd18, for the
                                        bench's measurements (sample_s, sample_r rise at the end
                                        of the out_s and out_r read phases)
```
A deck that instantiates seqdrive gives tran a maximum step (`tran 10p 400n 0 100p` ran to the
end here): without one, ngspice 45 stopped with "timestep too small" at a rising clock edge in
fast mode (doc/failures.md).
row[3:0] stays inside: in the column, the row lines drive pixel 0 at every read.
The dac_bridges put out 0 for an unknown or high-impedance bit (out_undef = 0), so that no
level shifter input sits at mid-rail before the sequencer's reset has taken effect.

lines18: the eight buffers alone, for decks driven by the PWL sources of scripts/timing.py
(build/timing/*.sp drive nodes rst_i .. mode_i):

```
  Xl rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i
  +  rst_b clamp_b csen_b rsel_b bias_en_b shs_b shr_b mode_b vdd18 vss lines18
```

then connect rst_b .. mode_b to the column's rst_i .. mode_i ports.

## sensor

Diode: the kit's n-well to p-substrate junction, sky130_fd_pr__model__parasitic__diode_pd2nw
(anode on the substrate, vss; cathode the n-well, pd), with the model's own leakage.
A 2.6 um x 2.6 um n-well (area 6.76 um2, perimeter 10.4 um) gives 5.06 fF at 1.0 V reverse bias
at tt (small-signal .ac run, schematic; 5.63 fF ss_cold, 4.40 fF ff_hot with the kit's corners).

Charge: one current pulse per read, slot k = 1..8: nK electrons, starting at tK, 2 ns long
(0.1 ns edges, 1.9 ns flat: charge = amplitude x 2 ns). Electrons collected lower pd, so the
current flows out of pd. Unused slots have nK = 0. Example, one charge per read:
```
  Xs0 pd0 0 sensor n1=2000 t1=93n n2=500 t2=143n
```

## bias

vclamp: vdd x 2/3 from a divider of three equal res_high_po units (one over two), so it tracks
```
  vdd with one setting for all corners; each unit w=0.35 l=200 (about 170 kOhm by the kit's
  sheet resistance), a few uA from vdd. vclamp reads 2.187 / 1.989 / 2.386 V at tt / ss_cold /
  ff_hot in the pixel bench. Decoupled as a DAC output, by a cap_mim_m3_1 of 31.6 um x 31.6 um
  to vss (2.02 pF, .ac at tt).
```
ibias: 10 uA from vdd into the ibias pin (the DAC's current output) with 1 pF of line capacitance.

