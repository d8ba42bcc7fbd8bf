# latent-column datasheet (first cut, schematic)

A 16-pixel readout column for a monolithic charged-particle tracking sensor in SKY130: all-NMOS
pixels with in-pixel amplification and a clamped reset, a two-setting column bias, double
sampling on MIM capacitor pairs, two matched PMOS output followers, eight level shifters and a
SystemVerilog sequencer. Every figure here is from a schematic simulation (no layout is drawn
yet) and names its run.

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

| line | rise | fall |
|---|---|---|
| rsel, csen, bias_en | 0 / 0 | 42.5 / 102.5 |
| shs | 0 / 0 | 20 / 50 |
| rst | 22.5 / 52.5 | 25 / 60 |
| clamp | 22.5 / 52.5 | 30 / 70 |
| shr | 30 / 75 | 40 / 100 |
| sample_s (end of out_s read phase) | 30 / 75 | one clock |
| sample_r (end of out_r read phase) | 50 / 125 | one clock |

A read lasts 50 ns (fast) or 125 ns (slow). Charge collected between a read's R sample and the
next read's S sample is read by the next read.

## Blocks

| cell | devices | job |
|---|---|---|
| pixel | 7 nfet_g5v0d10v5, 2 nfet_05v0_nvt | reset with half-size dummy, CS stage (Mcs 2/0.5 over a 0.42/3 diode load, 20 uA), native Mcap 5/1 and Mclamp, follower 6/0.5 with select |
| colbias | mirrors, steered sink (60 uA fast, 15 uA slow), vbp branch (10 / 3.9 uA into a W/L 8/4 PMOS unit), vrst replica of Mcs + Men, MOS and MIM decoupling | bias for the bus, the followers and the reset level |
| dsstage | 2 switches W/L 4/0.5, 4 half-size dummies, Cs = Cr = 2 x 0.496 pF cap_mim_m3_1 | double sampling |
| outbuf | 2 PMOS followers W/L 1000/1 (20 fingers, body at source), 9 + 9 source units W/L 8/4 | output drive into 1 pF; 90 uA (fast) / 35 uA (slow) each |
| lvlshift | 1.8 V inverter, thick-oxide cross-coupled pair, output inverters | 1.8 V to 3.3 V, out and outb |

## Results

The table of the README (same run) holds every row of the specification with its figure at each
corner. Block figures at typical (schematic):

| figure | value | run |
|---|---|---|
| pd capacitance (with Miller) | 11.8 fF | pixel bench, tt |
| CS gain / Mcap coupling / follower gain | 3.8 / 0.81 / 0.83 | pixel bench, tt |
| reset pedestal at pd | -35 mV (pd above vrst) | pixel bench, tt |
| hold alpha / hold tau fast / hold tau slow | 0.55 / 2.6 ns / 6.0 ns | dsstage bench, tt |
| hold pedestals | under 0.05 mV | dsstage bench, tt |
| input noise (estimate): chain / clamp kT/C / hold kT/C / Men | 12.7 / 14.1 / 1.7 / 1.5 e- rms, 19.0 total (fast) | noise bench, tt |
| shifter delay rise / fall, skew | 0.42 / 0.71 ns, 0.49 ns | lvlshift bench, tt |
| sink current fast / slow | 59.8 / 15.0 uA | colbias bench, tt |

Noise is an estimate: ngspice has no periodic noise analysis. The noise bench pins pd and the
follower gate at their transient levels through 1 GOhm paths that make no noise, runs .noise at
out_s from a current into pd, weights the output spectrum by the double sampling's transfer
4 sin^2(pi f dt), adds the clamp's kT/C twice and the kT/C of Cs and Cr, and refers the sum to
the input by the bench's own conversion factor. The kit's fully-on nfet_g5v0d10v5 gives negative
thermal noise in .noise: for the pixel's enable Men (fully on, in series with Mcs's source)
ngspice gives nan and leaves it out of the total, so the bench adds Men's share as 4kT/Ron
through the transfer from a current at its drain to out_s (1.5 e- rms of 19.0 at tt). Msel, the
sink's steering switch and the S switch read positive values and stay as ngspice gives them.

## Open points

- After power-up (from the DC point), the outputs at ss_cold still drift by about 0.13 mV a read
  after the one frame that the sequencer marks invalid, and settle within about three frames
  (settling bench records, schematic); the benches that judge steady figures warm up for one
  frame (three for settling). A longer invalid period after reset is a sequencer option not yet
  built.

signoff/pending lists every row not met and every part not built (the real-number model, the
sequencer's self-checking bench and reset test, the flow, the drawn core and its faults), each
with its reason.
