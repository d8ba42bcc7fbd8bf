# latent-column

latent-column is transistor-level IP on the SKY130 kit: the readout column of a monolithic
charged-particle tracking sensor. Sixteen all-NMOS pixels with in-pixel amplification and a
clamped reset (one active, fifteen loading the bus) share a column bus; below them sit a column
bias with two settings (fast trigger-rate mode, slow low-power mode), double sampling on MIM
capacitor pairs, two matched PMOS output followers, one level shifter per control line, and a
SystemVerilog sequencer that makes the reset, clamp, enable, select and sampling timing for the
mode set at its pin. It runs from 3.3 V (3.0 to 3.6 V) with 1.8 V logic, at -20 to 60 C.

```
 pd0..pd15: n-well collection diodes (the sensor; a bench model here)
   |
 +-- pixel x16 ---------------------------------------------------------------+
 |  Mrst (+ half-size dummy)  -> pd                                            |
 |  Mcs (gate pd) + diode load Mld + enable Men            -> cs               |
 |  Mcap (native, in inversion) couples cs to g_sf; Mclamp (native) sets       |
 |  g_sf to vclamp; follower Msf + select Msel             -> col (the bus)    |
 +-----------------------------------------------------------------------------+
   col
   |-- colbias: ibias mirror, column sink steered by bias_en (gate kept biased),
   |            two settings by mode, vbp on its own branch, vrst from a replica of Mcs + Men
   |-- dsstage: shs / shr switches with half-size dummies -> Cs, Cr (cap_mim_m3_1 pairs) -> hs, hr
   |
   +-- outbuf: two matched PMOS followers hs -> out_s, hr -> out_r (1 pF each, off the IP)

 sequencer (rtl/sequencer.sv, 1.8 V, 200 MHz): clk rst_n mode run
   -> rst clamp csen rsel bias_en shs shr mode_q, row[3:0], sample_s sample_r valid
   -> 8 level shifters (1.8 V -> 3.3 V, out and outb) -> the column's control lines
 signal = out_s - out_r (reset level, pedestal, CS offset and follower offset cancel)
```

Files: cells/ (one block a file; core.sp is the four-pixel slice to be drawn, column.sp the top),
benches/ (ngspice decks, lib/ for the sensor, bias DAC and digital drive, post/ for the
measurements), rtl/ and tb/ (sequencer and its tests), scripts/ (gm/ID tables, the sequencer's
recorded edges for the decks), signoff/ (configuration, locked limits, open items), tests/,
doc/ (datasheet, design review table, failure notes).

## Results

Schematic figures (no layout is drawn yet), from the CI run of 2026-12-22 on a clean clone
(`.ci/run`, which ends in `signoff run signoff/column.toml`: SIGNOFF OPEN), turned into this
table from that run's spec/values.csv and table.md by scripts/results_table.py; at the locked
corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C) and ff_hot (ff, 3.6 V, 60 C). Offset rows
are the sigma of 30 fixed mismatch seeds. Noise is an estimate from .noise plus kT/C, not a
periodic noise analysis. The rows after flow_hold_fast are the project's own (the design
review's findings); "-" is a corner that a row does not name, or a part not built yet.

| row | limit | tt | ss_cold | ff_hot | unit | status |
|---|---|---|---|---|---|---|
| function_fast_tt | at most 0 | 0 | - | - | reads | met on the schematic |
| function_slow_tt | at most 0 | 0 | - | - | reads | met on the schematic |
| function_fast | at most 0 | 0 | 0 | 0 | reads | met on the schematic |
| function_slow | at most 0 | 0 | 0 | 0 | reads | met on the schematic |
| cvf_fast | at least 20 | 38.48 | 35.8 | 41.02 | uV/e- | met on the schematic |
| cvf_slow | at least 20 | 39.47 | 36.82 | 41.8 | uV/e- | met on the schematic |
| inl_fast | at most 2 | 0.1247 | 0.4482 | 0.1122 | % FS | met on the schematic |
| inl_slow | at most 2 | 0.1773 | 0.392 | 0.1457 | % FS | met on the schematic |
| offset_fast | at most 0.8 | 0.5496 | 0.5123 | 0.5649 | mV | met on the schematic |
| offset_slow | at most 0.8 | 0.6299 | 0.5413 | 0.5869 | mV | met on the schematic |
| offset_fast_stretch | at most 0.5 | 0.5496 | 0.5123 | 0.5649 | mV | missed on the schematic (stretch) |
| offset_slow_stretch | at most 0.5 | 0.6299 | 0.5413 | 0.5869 | mV | missed on the schematic (stretch) |
| settle_fast | at most 0.5 | 0.07387 | 0.2652 | 0.328 | mV | met on the schematic |
| settle_slow | at most 0.5 | 0.1354 | 0.08421 | 0.2516 | mV | met on the schematic |
| noise_fast | at most 30 | 19.04 | 18.41 | 19.18 | e- rms | met on the schematic |
| noise_slow | at most 30 | 18.41 | 17.91 | 18.44 | e- rms | met on the schematic |
| noise_fast_stretch | at most 15 | 19.04 | 18.41 | 19.18 | e- rms | missed on the schematic (stretch) |
| noise_slow_stretch | at most 15 | 18.41 | 17.91 | 18.44 | e- rms | missed on the schematic (stretch) |
| power_fast | at most 1.2 | 1.163 | - | - | mW | met on the schematic |
| power_slow | at most 0.55 | 0.5154 | - | - | mW | met on the schematic |
| model_cvf | at most 5 | - | - | - | % | not measured |
| sequencer_bench | at most 0 | - | - | - | failures | not measured |
| sequencer_reset | at most 0 | - | - | - | outputs | not measured |
| flow_routed | at most 0 | - | - | - | violations | not measured |
| flow_setup_slow | at least 0 | - | - | - | ns | not measured |
| flow_hold_slow | at least 0 | - | - | - | ns | not measured |
| flow_setup_fast | at least 0 | - | - | - | ns | not measured |
| flow_hold_fast | at least 0 | - | - | - | ns | not measured |
| hold_alpha_fast | at most 0.67 | 0.5515 | 0.5236 | 0.5779 |  | met on the schematic |
| hold_alpha_slow | at most 0.67 | 0.5355 | 0.5071 | 0.5628 |  | met on the schematic |
| hold_pedestal_s_fast | at least -1, at most 1 | -0.047 | -0.035 | -0.067 | mV | met on the schematic |
| hold_pedestal_r_fast | at least -1, at most 1 | -0.04 | -0.029 | -0.06 | mV | met on the schematic |
| hold_pedestal_s_slow | at least -1, at most 1 | -0.041 | -0.032 | -0.058 | mV | met on the schematic |
| hold_pedestal_r_slow | at least -1, at most 1 | -0.041 | -0.032 | -0.057 | mV | met on the schematic |
| hold_tau_fast | at most 3.33 | 2.597 | 2.201 | 2.924 | ns | met on the schematic |
| hold_tau_slow | at most 8.33 | 5.903 | 4.933 | 6.701 | ns | met on the schematic |
| track_lag_fast | at least -0.05, at most 0.05 | -0.469 | -0.078 | -0.816 | mV | missed on the schematic |
| headroom_h6 | at least 0 | 412.1 | 118.5 | 703.1 | mV | met on the schematic |
| shifter_skew | at most 1.5 | 0.4936 | 0.5528 | 0.4476 | ns | met on the schematic |
| shifter_skew_f9 | at most 1.5 | - | 0.4704 | - | ns | met on the schematic |
| noise_pin_fast | at most 5 | 0.8841 | 0.8603 | 0.6683 | mV | met on the schematic |
| noise_pin_slow | at most 5 | 0.1566 | 0.08957 | 0.2544 | mV | met on the schematic |
| headroom_h1 | at least 0 | 428 | 277.4 | 571.1 | mV | met on the schematic |
| headroom_h2 | at least 0 | 1262 | 1183 | 1294 | mV | met on the schematic |
| headroom_h3 | at least 0 | 256.5 | 119.7 | 432.5 | mV | met on the schematic |
| headroom_h4 | at least 0 | 906.6 | 378.7 | 1413 | mV | met on the schematic |
| headroom_h5 | at least 0 | 583.1 | 376.9 | 806.2 | mV | met on the schematic |
| reset_tau_cs | at most 0.5 | 1.026 | 1.02 | 0.9538 | ns | missed on the schematic |
| bias_vbp | at most 0.1 | 0.0141 | 0.01794 | 0.01262 | % | met on the schematic |
| bias_sink | at most 0.1 | 0.05208 | 0.05498 | 0.02383 | % | met on the schematic |

Rows not met, and parts not built yet, stand in signoff/pending with their reasons; CI prints
that list. The column bench's reads at tt (same run, schematic; made by scripts/plot_column.py):

![reads against charge](doc/column_reads.png)
![outputs over four reads](doc/column_outputs.png)

## On a fresh machine

The EDA tools (ngspice 45 with its Icarus bridge, Icarus Verilog, Yosys, the SKY130 kit under
$PDK_ROOT) come with the machine; `.ci/run` installs the Python packages.

    make column     # the main job: the whole column at typical, both modes, prints every read
    make check      # the tests: build, unit and sequencer tests, then signoff run (what CI runs)

`make column` builds the gm/ID tables and the sequencer, runs the column bench at tt (the
sequencer in ngspice through d_cosim, a charge pattern in both modes, mode changes mid-frame) and
prints each read: its time, mode, valid flag, injected charge and signal, then the misread counts.
`make sim BENCH=linearity CORNER=ss_cold` runs one bench at one corner.

## Sign-off

The project needs `signoff` (installed on the machine, with its help: `signoff help`). It judges
every row of the specification on ngspice runs of the project's benches at each corner and over
30 fixed mismatch seeds where matching matters. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in signoff/pending.
The project writes no runner, parser or judge of its own for what signoff checks.

signoff's kind "models" does not check that the corners are there, that the blocks are
transistors, or that a script's figure comes from a simulation. The project makes each true and
shows it: the locked limits name the three corners and every row is judged at each (report.json
lists a figure per corner); the cells hold only the kit's devices (sky130_fd_pr__*) and are
listed in [library] so that signoff supplies them, while the decks hold no model or cell of their
own; each figure is printed by ngspice or computed by benches/post/figures.py from the waveforms
that the same run wrote in its run folder, and that script fails, with no figure, on a missing or
garbled file.

CI (`.ci/run`) runs `make check` on a clean clone with an empty HOME. A whole run took 890 s
(about 15 minutes) on this machine's 8 cores, against the 30 minutes it aims at.

## Design notes

- The technique that sets the IP apart, the all-NMOS pixel with in-pixel amplification and the
  clamped reset, is in cells/pixel.sp; each size carries its reason beside it.
- doc/design-review.md names, for each finding of the design review and each case of the second
  review, the test or run that answers it. doc/failures.md keeps each design failure met on the
  way: what failed, its cause, its fix, the run that showed it.
- The sequencer's edges reach the plain decks through a recorded Icarus run of the RTL
  (scripts/timing.py, scripts/benchtiming.py), so the decks' timing is the RTL's own; the column
  bench runs the RTL itself in ngspice.
- References: Y. Degerli, "Monolithic active pixels with in-pixel amplification and reset noise
  suppression for charged particle detection in a 0.25 um digital CMOS process" (CEA Saclay
  report); N. T. Fourches, "Equivalent Noise Charge of Monolithic Active Pixel Sensors for use in
  charged particle detection".
