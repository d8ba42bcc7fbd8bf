# latent-column datasheet

latent-column is the readout column of a monolithic charged-particle tracking sensor in SKY130:
16 all-NMOS pixels with in-pixel amplification and a clamped reset on one column bus, a column
bias with two settings, double sampling on MIM capacitor pairs, two matched PMOS output
followers, eight level shifters and a SystemVerilog sequencer, with a real-number model of the
column for your system simulations. This guide tells you what to connect, how to run it, and
what it does over the corners.

Every figure here names the run that made it and where it comes from: **extracted** is the drawn
core (four pixels, column bias, sampling stage; C-only extraction) with the rest of the column
schematic; **schematic** is the hand-written netlist alone; **model** is the real-number model
(model/column_model.sv) with parameters fitted to the extracted core. "The CI run" is `.ci/run` on
a clean clone (its date and commit are in the README).

## What you get

| part | file | what it is |
|---|---|---|
| column | cells/column.sp | the top: core + periphery, the pins below |
| core | cells/core.sp, layout/ | the drawn slice: pixels 0..3, colbias, dsstage (34.40 x 302.07 um) |
| pixel | cells/pixel.sp | reset with a dummy, CS stage, native Mcap coupling, native clamp, follower and select |
| colbias | cells/colbias.sp | ibias mirror, cascoded column sink steered by bias_en (60 / 15 uA), vbp, vrst replica |
| dsstage | cells/dsstage.sp | S and R switches with half-size dummies into Cs, Cr (1 pF MIM pairs) |
| outbuf | cells/outbuf.sp | two matched PMOS followers W/L 1000/1, each in its own n-well, into 1 pF |
| lvlshift | cells/lvlshift.sp | 1.8 V to 3.3 V, out and outb, one per control line |
| rstbdrv | cells/rstbdrv.sp | the reset dummy's line, made from rst |
| sequencer | rtl/sequencer.sv | the read timing at 200 MHz, both clock edges; synthesisable |
| model | model/column_model.sv | one read of the column in real numbers, for your system benches |

## Pins and supplies

The column (`column`, cells/column.sp):

| pin | dir | level | function |
|---|---|---|---|
| vdd | supply | 3.0..3.6 V | analog supply: pixels, bias, sampling, followers, shifter outputs |
| vdd18 | supply | 1.6..1.95 V | the shifters' input stage (your logic supply) |
| vss | supply | 0 | ground and substrate |
| ibias | in | 10 uA into the pin | reference current from your bias DAC |
| vclamp | in | about 2/3 vdd | clamp level from your bias DAC |
| rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i | in | 1.8 V logic | timing lines from the sequencer |
| mode_i | in | 1.8 V logic | the sequencer's registered mode (mode_q): high selects slow mode |
| out_s out_r | out | about 1.9..2.3 V at tt; wider over the corners (below) | held signal and reference samples; signal = out_s - out_r |
| pd0..pd15 | analog | about 1 V | collection nodes: one n-well diode each (yours, about 5 fF) |

The output range in the table is at tt. Over the corners and the crossings of the supply and
temperature ranges, out_s and out_r reach from 1.72 V (ss, 60 C, 3.0 V) to 2.47 V (ff, -20 C,
3.6 V), reading a 0..5000 e- pattern into 1 pF each (runs of the whole column outside the
project's benches, not repeated here): give your ADC that input range.

The sequencer (`sequencer`, rtl/sequencer.sv, on vdd18):

| pin | dir | function |
|---|---|---|
| clk | in | 200 MHz; both edges are used |
| rst_n | in | asynchronous reset, active low; hold it low over at least two rising clock edges, and after power-up for the wait below |
| mode | in | 1 = slow mode; taken at a frame start through a two-flop synchroniser |
| run | in | 1 = read frames; low stops at the end of the current frame with every line low |
| rst clamp csen rsel bias_en shs shr | out | the seven timing lines, to the column's *_i pins |
| mode_q | out | the registered mode, to mode_i |
| row[3:0] | out | the read's place in the frame, 0..15 (the column reads pixel 0 at every read) |
| sample_s, sample_r | out | one-clock pulses at the end of the out_s and out_r read phases: sample your ADC there |
| valid | out | low for the whole first frame after reset, after run rises and after a mode change |

Supply currents at tt (power bench, tt, extracted, the CI run): 1.16 mW in fast mode and 0.529 mW
in slow mode from vdd and vdd18 together, the bench's vclamp divider included.

## What your chip must give it

- **Supplies**: vdd 3.0..3.6 V and vdd18 1.6..1.95 V, any pairing (the shifters were run at vdd
  3.6 V with vdd18 1.6 V, lvlshift bench, ss, schematic).
- **ibias**: 10 uA flowing into the pin from a current output with up to 1 pF of line. The column
  mirrors it into every current it uses, so the column's currents scale with it.
- **vclamp**: about 2/3 vdd from a DAC output. The benches make it from vdd with three
  res_high_po units of about 170 kOhm and 2 pF of MIM (2.19 V at tt, 1.99 V at ss, 3.0 V;
  2.39 V at ff, 3.6 V), one setting for every corner; the clamp needs vdd - vclamp above the native
  clamp's threshold plus 0.25 V (H1) and vclamp above the lowest col plus the follower's Vgs (H5).
- **The clock and reset** of the sequencer, and its run and mode pins, from your logic. After
  power-up, hold rst_n low for at least 3 us once vdd and vdd18 are in their range. A shorter wait
  makes the first frame that valid marks read wrong: vbp starts at vdd, since its decoupling
  returns to vdd, and comes down only once nbias is up, and vclamp charges through its divider.
  With vdd and vdd18 ramped together from 0 in 100 ns, no initial condition, rst_n released 0.2 us
  after the ramp gave valid reads 34 to 144 e- off in fast mode, 1 us gave up to 11 e-, and 2 or
  3 us within 3.4 e- of a settled column (start-up runs at tt, ss_cold and ff_hot: the column
  bench's pattern with the sequencer, extracted core, the vclamp divider above; failure notes).
  A vclamp source slower than that divider adds its own settling.
- **Rows**: the column reads pixel 0 alone. Its row lines (rst, clamp, csen, rsel) drive pixel 0
  at every read; pixels 1..15 have theirs tied low inside the column, as loads on the bus.
- **The readout**: out_s and out_r each drive 1 pF (your ADC's sampling capacitor and wire).
  You sample out_s at sample_s and out_r at sample_r and take the difference.

## Operation

A read has five phases of T = 10 ns (fast) or 25 ns (slow) from the 200 MHz clock; in fast mode
P0 + P1, where Cs tracks the bus, last 40 ns instead of 2T.

| phase | lines | what happens |
|---|---|---|
| P0 select | rsel, csen, bias_en, shs rise | the CS stage and the pixel follower turn on; Cs tracks col |
| P1 signal | shs high | shs falls at the end: S is held |
| P2 reset | rst, then clamp | pd is reset to vrst and g_sf clamped; **out_s read phase** (sample_s at its end) |
| P3 reference | shr high | Cr tracks col; shr falls at the end: R is held |
| P4 read | rsel, csen, bias_en fall | **out_r read phase** (sample_r at its end, the next read's start) |

Edges in ns from a read's start (fast / slow), as the sequencer makes them (scripts/timing.py
records and checks them):

| line | rise | fall |
|---|---|---|
| rsel, csen, bias_en | 0 / 0 | 62.5 / 102.5 |
| shs | 0 / 0 | 40 / 50 |
| rst | 42.5 / 52.5 | 45 / 60 |
| clamp | 42.5 / 52.5 | 50 / 70 |
| shr | 50 / 75 | 60 / 100 |
| sample_s | 50 / 75 | one clock later |
| sample_r | 70 / 125 | one clock later |

A read lasts 70 ns (fast) or 125 ns (slow); a frame is 16 reads (1.12 us or 2.0 us). Charge
collected between a read's R sample and the next read's S sample is read by the next read. The
mode is registered at a frame start, so a frame never mixes modes: a mode change in the middle of
a frame takes effect at the next frame, whose reads are marked invalid while the bias settles to
the new mode. A pause (run low) ends at a frame's end; when run rises again the first frame is
invalid. A reset (rst_n low) at any time stops the reads at once, and the first frame after it is
invalid.

**Signal.** signal = out_s - out_r rises with the charge: about 37 uV per electron, 74 mV for the
2000 e- full scale. The reset level, the reset pedestal, the CS stage's offset and the pixel
follower's offset cancel in the difference; the clamp's kT/C enters twice.

**Over range.** A charge of 5000 e-, past the 2000 e- full scale, saturates the CS stage; the
next read is back within 40 e- of zero (over_range rows, pixel bench). After larger hits the next
read fails: in slow mode from 10000 e-, in fast mode at 30000 e- (tt; runs of the whole column
outside the project's benches, not repeated here).

## Results

The README's table holds every row of the specification with its typical, worst and mismatch
figure from the CI run. The figures a designer asks for first:

| figure | typical (tt) | worst over corners | limit | run | source |
|---|---|---|---|---|---|
| conversion factor at the outputs, fast / slow | 37.1 / 37.9 uV/e- | 36.1 / 36.7 (ss_cold) | >= 20 | linearity bench | extracted |
| nonlinearity 0..2000 e-, fast / slow | 0.18 / 0.22 % FS | 0.26 / 0.32 % | <= 2 % | linearity bench | extracted |
| residual offset sigma, fast / slow (30 seeds) | 0.51 / 0.56 mV | 0.51 / 0.64 mV | <= 0.8 mV | offset bench | extracted |
| settling error, fast / slow | 0.22 / 0.21 mV | 0.27 / 0.36 mV | <= 0.5 mV | settling bench | extracted |
| input noise, fast / slow (estimate) | 29.6 / 30.7 e- rms | 29.9 / 30.9 (ff_hot); 31.7 / 33.0 at ss, 60 C, 3.0 V | <= 30 (slow missed; both at ss, 60 C, 3.0 V) | noise bench | extracted |
| power, fast / slow | 1.16 / 0.529 mW | (tt only) | <= 1.2 / 0.55 | power bench | extracted |
| conversion factor at col | 37.3 uV/e- | 36.2 (ss_cold) | >= 31.6 | pixel bench | extracted |
| zero read after 5000 e- | -13.1 e- | -15.1 e- (ss_cold) | within 40 e- | pixel bench | extracted |
| cs tail before the clamp (tau) | 1.25 ns | 1.25 ns | <= 0.5 ns (missed) | pixel bench | extracted |
| hold alpha / read tau fast / slow | 0.549 / 2.69 / 6.26 ns | 0.576 / 2.95 / 6.88 | 0.67 / 3.33 / 8.33 | dsstage bench | schematic |
| shifter skew | 0.49 ns | 0.55 ns (ss_cold) | <= 1.5 ns | lvlshift bench | schematic |
| sink current error at the samples | 0.010 % | 0.019 % | <= 0.1 % | colbias bench | schematic |
| model's CVF against a transistor read | 0.23 % | 0.23 % (tt; 0.06 at ss_cold, 0.19 at ff_hot) | <= 5 % | model bench | model and extracted |
| the model's own CVF, fast / slow | 37.05 / 37.85 uV/e- | 35.95 / 36.68 (ss_cold) | >= 30 | model bench | model |
| sequencer bench failures / unknown outputs after reset | 0 / 0 | (no corner) | 0 / 0 | sequencer, reset benches | RTL and model |
| flow: route violations; setup / hold slack at slow; at fast | 0; 0.118 / 0.490 ns; 1.084 / 0.160 ns | (its own corners) | 0; >= 0 | flow bench | routed sequencer |

All from the CI run of 2026-12-24 on commit ea652bb (the README's table).

## Over the ranges: the crossings

`make crossings` runs each block's shortest bench at each crossing of the specification's
ranges: ss, 60 C, 3.0 V; ff, 60 C, 3.0 V; ff, -20 C, 3.6 V; ss with vdd 3.6 V and vdd18 1.6 V; and
the kit's resistors and capacitors opposite to its transistors. Every row is met there but the cs
tail. The thinnest margins (crossings run of 2026-12-23, pixel bench, extracted): the zero read
after over-range -38.8 e- against 40 e-, CVF at col 32.4 uV/e- against 31.6, and the column sink
22.5 mV beyond its 50 mV saturation margin, all at ss with low resistors, 60 C and 3.0 V.
doc/crossings.rst holds every figure.

## Plots

Transfer curve and nonlinearity, both modes, 0 to 3000 e- (past the 2000 e- full scale) in 20 e-
steps (model, tt parameters fitted to the extracted core; `make records`, doc/model_records.md):
CVF 37.05 / 37.85 uV/e- and INL 0.176 / 0.221 % FS, fast / slow.

![transfer curve and INL](model_transfer.png)

Offset: 1000 draws of the model at the offset bench's sigmas (model; `make records`): sigma
0.505 / 0.583 mV, fast / slow, against the 0.517 / 0.564 mV of the 30 seeds they were drawn from:

![offset histogram](model_offset.png)

Noise shares at tt, each share alone (noise bench, tt, extracted, the CI run; an estimate, see below):

![noise shares](noise_shares.png)

Settling of both outputs through a 2000 e- read against the same read stretched 10x (settling
bench, tt, extracted, the CI run). In fast mode the stretched copy sits about 4 mV higher at
every read: the bias DAC's vclamp droops less at the lower rate, and both outputs move together
(the bench prints it apart as rate_shift_fast_mv; it cancels in the signal):

![settling](settling.png)

The drawn core (`make layout`; layout/core.py):

![the drawn core](core_layout.png)

## The model

model/column_model.sv reads like the column's gain chain: the charge on pd, q/Cpd, times the CS
gain, times the share of the cs step settled when the clamp opens, (1 - exp(-t_clamp/tau_cs)),
times the Mcap coupling, the pixel follower's gain and the output follower's gain; the hold
sharing alpha enters only the read time constant and the hold pedestal. It adds the offsets and
pedestals of S and R, first-order tracking of Cs and Cr and first-order settling of out_s and
out_r, and clips at over-range. Its parameters come from a file per corner
(model/params/CORNER.params) that the model bench writes from block runs on the extracted core
with the sequencer's recorded edges. You instantiate it with the sequencer as tb/ does:

    column_model #(.PARAMS("model/params/tt.params")) u_col (
        .rst(rst), .clamp(clamp), .csen(csen), .rsel(rsel), .bias_en(bias_en),
        .shs(shs), .shr(shr), .mode_q(mode_q), .q_e(charge_e), .out_s(out_s), .out_r(out_r));

doc/model.md gives its interface, its equations and parameters, and how its bench fits them;
doc/model_records.md holds the long records. At each corner the model bench compares the model's
conversion factor with a transistor read of the same pattern: within 0.23 % at tt, 0.06 % at
ss_cold and 0.19 % at ff_hot (model bench, the CI run).

## The sequencer's checks

- **Cases** (`make rtl-test`, tb/sequencer_cases_tb.sv): every edge of every line in both modes
  against the timing table above, mode changes and run pauses in the middle of a frame.
- **Self-checking bench** (`make seq-bench`, command bench `sequencer`; doc/sequencer_bench.md):
  the sequencer drives the model through 18 frames of charges from a fixed seed, with mode changes
  both ways, a mode pulse inside a frame, run pauses and resets in both modes. It holds its own
  record of which reads must be valid, and counts each valid read more than 40 e- off its charge,
  each valid flag that differs from that record and each missing or extra read.
- **Reset test** (`make reset-test`, command bench `reset`): mode and run are X until reset is
  released; every output bit is checked at both clock edges for 700 cycles and counted if it is
  ever X or Z.
- **Flow** (`make flow`, command bench `flow`; flow/): the stock OpenROAD flow for sky130hd at
  200 MHz with both clock edges, CORNERS = slow fast (ss_n40C_1v60, ff_n40C_1v95) and a 5 % derate;
  the routed design is then timed at each corner alone. The input and output delays assume the
  chip's registers drive rst_n, mode and run through a buf_2 (0.2 to 1.0 ns after the rising edge)
  and that each output drives 20 fF with 0.5 ns left for the column's buffer within its own half
  cycle (flow/sequencer.sdc).
- **Equivalence** (`make rtl-equiv`): the retimed sequencer against the first one over 400000
  random cycles of mode, run and rst_n, every output compared at every half cycle.

## How the noise figure is made

Noise is an estimate: ngspice has no periodic noise analysis. The noise bench holds the column
in two states taken from its own transient, each pinned through 1 GOhm paths that make no noise:
at the S sample (pd and the follower gate at their levels there) and at the clamp's release
(clamp on, shs off, pd and the follower gate at their levels just before the clamp opens). It
runs .noise at out_s from a current into pd in the S state and splits the output noise at cs.

- The devices ahead of the clamp (Mcs, its load, and the enable Men as 4kT/Ron, since the kit's
  fully-on nfet_g5v0d10v5 gives nan in .noise) act as one noise current into cs. That current
  reaches a read at four instants: at the S and R samples through cs's transfer to out_s (a band
  of a few tens of MHz), and at the pixel's two clamp openings, a frame of 16 reads apart,
  through what the clamp holds on Mcap. The held level is taken from the clamp state (cs less
  what the follower gate keeps, over a band of about 150 to 180 MHz, printed as
  clamp_band_fast_mhz and clamp_band_slow_mhz) and reaches out_s in full, as a slow step of cs
  does. The four transfers are added as phasors, with their instants and signs, before the
  spectrum is integrated.
- The rest of the output noise (the pixel follower, the bus and the output followers) is
  weighted by the double sampling's transfer between S and R.
- The clamp's kT/C is added twice and the kT/C of Cs and Cr once; the sum is referred to the
  input by the bench's own conversion factor.

The figure holds for a frame of 16 reads (`--frame-reads 16` in the post). At tt in fast mode the
CS stage's noise held at the clamp openings is 25.1 e- of the 29.6 e- (plot above).

## Open points

- reset_tau_cs: the cs tail before the clamp opens is 1.18..1.25 ns at the corners (pixel bench,
  extracted) against the 0.5 ns that the design review budgets; the over-range and settling rows,
  which see what it leaves, are met. Three attempts are in the failure notes.
- Input noise: the estimate is 30.7 e- rms at tt and 30.9 e- at ff_hot in slow mode, and 31.7 /
  33.0 e- (fast / slow) at ss, 60 C, 3.0 V, against 30 (noise bench, extracted). Most of it is
  the CS stage's noise that the clamp holds on Mcap at its openings; three attempts on the
  pixel are in the failure notes.
- The stretch rows (offset 0.5 mV, noise 15 e- rms) are missed; they are goals beyond the limits.

signoff/pending lists every row not met, each with its reason and best figure.
