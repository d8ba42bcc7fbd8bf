# latent-column datasheet

A 16-pixel readout column for a monolithic charged-particle tracking sensor in SKY130: all-NMOS
pixels with in-pixel amplification and a clamped reset, a two-setting column bias, double
sampling on MIM capacitor pairs, two matched PMOS output followers, eight level shifters and a
SystemVerilog sequencer. Every figure here names its run and its netlist: "extracted" is the drawn
core (four pixels, column bias, sampling stage; C-only extraction) with the rest of the column
schematic, "schematic" is the hand-written netlist alone.

## Pins (cells/column.sp, `column`)

| pin | dir | level | function |
|---|---|---|---|
| vdd | supply | 3.0..3.6 V | analog supply (pixels, bias, sampling, followers, shifter outputs) |
| vdd18 | supply | 1.6..1.95 V | the shifters' 1.8 V input stage |
| vss | supply | 0 | ground and substrate |
| ibias | in | 10 uA into the pin | reference current from the chip's bias DAC |
| vclamp | in | about 2/3 vdd | clamp level from the chip's bias DAC (the benches make it with a res_high_po divider, one setting for all corners) |
| rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i | in | 1.8 V logic | timing lines from the sequencer |
| mode_i | in | 1.8 V logic | the sequencer's registered mode (mode_q): high selects slow mode |
| out_s out_r | out | about 2.0..2.3 V | held signal and reference samples; the signal is out_s - out_r; load 1 pF each |
| pd0..pd15 | analog | about 1 V | collection nodes: one n-well diode each (the sensor's) |

Sequencer (rtl/sequencer.sv): clk (200 MHz), rst_n (asynchronous, low over two rising edges),
mode (1 = slow), run; outputs rst, clamp, csen, rsel, bias_en, shs, shr, mode_q, row[3:0],
sample_s, sample_r, valid. mode and run pass two-flop synchronisers and act at a frame start
(16 reads); valid is low for the first frame after reset, a mode change or run rising; run low
stops at the end of the frame with every line low.

## Read timing (ns from a read's start; fast / slow)

The sequencer's own edges (rtl/sequencer.sv at 200 MHz, as scripts/timing.py records and checks
them):

| line | rise | fall |
|---|---|---|
| rsel, csen, bias_en | 0 / 0 | 62.5 / 102.5 |
| shs | 0 / 0 | 40 / 50 |
| rst | 42.5 / 52.5 | 45 / 60 |
| clamp | 42.5 / 52.5 | 50 / 70 |
| shr | 50 / 75 | 60 / 100 |
| sample_s (end of out_s read phase) | 50 / 75 | one clock |
| sample_r (end of out_r read phase) | 70 / 125 (the next read's start) | one clock |

A read lasts 70 ns (fast) or 125 ns (slow); a frame is 16 reads. Charge collected between a
read's R sample and the next read's S sample is read by the next read. Cs tracks col for the
40 ns of P0 + P1 in fast mode; rst falls 5 ns before the clamp opens in fast mode, 10 ns in slow.

## Blocks

| cell | devices | job |
|---|---|---|
| pixel | 6 nfet_g5v0d10v5, 3 nfet_05v0_nvt | reset Mrst 0.42/1.5 with a dummy 0.42/0.5 on rstb, CS stage (Mcs 2/0.5, native load 0.42/3 with its gate on csen, enable 6/0.5, 20 uA), native Mcap 8/1 and Mclamp 1.5/0.9, follower and select 6/0.5 |
| colbias | mirrors, steered sink (60 uA fast, 15 uA slow) under a cascode whose gate is biased from a reference resistor through an RC filter, vbp branch into W/L 8/4 PMOS units with four MIM units of decoupling, vrst replica of Mcs + Men with its pedestal offset and decoupling | bias for the bus, the followers and the reset level |
| dsstage | 2 switches W/L 4/0.5, 4 half-size dummies, Cs = Cr = 2 x 8.5 x 28.5 um cap_mim_m3_1 (common centroid) | double sampling |
| outbuf | 2 PMOS followers W/L 1000/1 (body at source, n-well junction as pd2nw), 9 + 9 source units W/L 8/4 | output drive into 1 pF |
| lvlshift | 1.8 V inverter, thick-oxide cross-coupled pair, output inverters | 1.8 V to 3.3 V, out and outb |
| rstbdrv | thick-oxide inverter on rst | rstb rises only after rst has turned Mrst off |

## Results

The README's table (the release run) holds every row of the specification with its typical and
worst figure. Block figures at typical:

| figure | value | run |
|---|---|---|
| CVF at col | 37.3 uV/e- | pixel bench, tt, extracted core |
| CS current / pd - vrst after reset | 20.2 uA / 11.3 mV | pixel bench, tt, extracted core |
| cs tail before the clamp (tau) | 1.25 ns | pixel bench, tt, extracted core |
| hold alpha / hold tau fast / slow | 0.549 / 2.69 ns / 6.26 ns | dsstage bench, tt, schematic |
| CVF at the outputs fast / slow | 37.1 / 37.9 uV/e- | linearity bench, tt, extracted core |
| input noise, fast / slow (estimate, 16-read frame) | 26.4 / 25.7 e- rms | noise bench, tt, extracted core |
| power fast / slow | 1.16 / 0.529 mW | power bench, tt, extracted core |
| shifter skew | 0.494 ns | lvlshift bench, tt, schematic |

All from the CI run of 2026-12-23 (the README's table).

Crossings (`make crossings`, the same design; each block's shortest bench at ss, 60 C, 3.0 V;
ff, 60 C, 3.0 V; ff, -20 C, 3.6 V; ss with vdd 3.6 V and vdd18 1.6 V; and the kit's resistors and
capacitors opposite to its transistors): every row is met but reset_tau_cs. The thinnest
margins are there: the zero read after over-range -38.8 e- against 40 e-, CVF at col 32.4 uV/e-
against 31.6, and the column sink 22.5 mV beyond its 50 mV saturation margin, all at ss with
60 C and 3.0 V (with low resistors; pixel bench, extracted core). doc/crossings.rst holds every figure; doc/design_review.rst
sums them up.

Noise is an estimate: ngspice has no periodic noise analysis. The noise bench pins pd and the
follower gate at their transient levels through 1 GOhm paths that make no noise and runs .noise
at out_s from a current into pd. It splits the output noise at cs: the devices ahead of the clamp
are held on Mcap when each clamp opens, so their noise is weighted at four instants (both clamp
openings, a frame of 16 reads apart, and the S and R samples); the rest is weighted by the double
sampling's transfer between S and R. It adds the clamp's kT/C twice and the kT/C of Cs and Cr,
adds the enable Men's thermal noise as 4kT/Ron (the kit's fully-on nfet_g5v0d10v5 gives nan in
.noise), and refers the sum to the input by the bench's own conversion factor. The frame time is
a parameter of the post (`--frame-reads 16`); the figure holds for that frame.

## Open points

- reset_tau_cs: the cs tail before the clamp opens is over the 0.5 ns that F3 budgets (pixel
  bench, extracted core); the over-range and settling rows, which see what it leaves, are met.
  Three attempts are in the failure notes.
- The stretch rows (offset 0.5 mV, noise 15 e- rms) are missed; they are goals beyond the limits.

signoff/pending lists every row not met and every part not built (the real-number model, the
sequencer's self-checking bench and reset test, the flow, and their faults), each with its reason.
