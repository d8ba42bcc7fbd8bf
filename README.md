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

Files: cells/ (one block a file; core.sp is the drawn four-pixel slice, periphery.sp the twelve
other pixels, the output followers, the level shifters and the rstb driver, column.sp the top),
layout/ (gdstk scripts that draw the core), benches/ (ngspice decks, lib/ for the sensor, bias DAC
and digital drive, post/ for the measurements), rtl/ and tb/ (sequencer and its tests), scripts/
(gm/ID tables, the sequencer's recorded edges for the decks, crossings, tables and plots),
signoff/ (configurations, locked limits, open items), tests/, doc/ (datasheet, design review
table, crossings, failure notes).

## Results

RESULTS_INTRO

RESULTS_TABLE

Rows not met, and parts not built yet (the real-number model, the sequencer's self-checking bench
and reset test, the flow, and their faults), stand in signoff/pending with their reasons; CI
prints that list. The column bench's reads at tt (RESULTS_PLOTRUN; made by scripts/plot_column.py):

![reads against charge](doc/column_reads.png)
![outputs over four reads](doc/column_outputs.png)

## The drawn core

layout/core.py draws the core with gdstk at build time (build/gds/core.gds; no GDS is committed):
pixel 0 once and placed four times at a 20 x 10.5 um pitch, the sampling stage (Cs and Cr as
common-centroid MIM pairs) and the column bias below, every port of `core` labelled on metal.
`signoff run signoff/core.toml` judges it alone: Magic and KLayout DRC, netgen LVS, C-only
extraction, and the row cvf_core on the extracted netlist at every corner.

| figure | value | run |
|---|---|---|
CORE_TABLE

![the drawn core](doc/core_layout.png)

## On a fresh machine

The EDA tools (ngspice 45 with its Icarus bridge, Icarus Verilog, Yosys, Magic, netgen, KLayout,
the SKY130 kit under $PDK_ROOT) and `signoff` come with the machine; `.ci/run` installs the Python
packages (pytest, gdstk, matplotlib).

    make column     # the main job: the whole column at typical, both modes, prints every read
    make check      # the tests: build, unit and sequencer tests, then signoff run (what CI runs)

`make column` builds the gm/ID tables and the sequencer, runs the column bench at tt (the
sequencer in ngspice through d_cosim, a charge pattern in both modes, mode changes mid-frame) and
prints each read: its time, mode, valid flag, injected charge and signal, then the misread counts.
`make sim BENCH=linearity CORNER=ss_cold` runs one bench at one corner (add
`AT="temp=60 vdd=3.0"` for a crossing), `make layout` draws the core, and `make crossings` runs
each block's shortest bench at each crossing of the specification's ranges into doc/crossings.rst.

## Sign-off

The project needs `signoff` (installed on the machine, with its help: `signoff help`). It judges
every row of the specification on ngspice runs of the project's benches at each corner and over
30 fixed mismatch seeds where matching matters, and the drawn core's DRC, LVS and extraction. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed stands in signoff/pending. The project writes no runner, parser or judge of its own for
what signoff checks. Two configurations: signoff/core.toml (the drawn core alone; it ends SIGNOFF
PASS) and signoff/column.toml (the whole column, with the core extracted; it ends SIGNOFF OPEN
until the model, the sequencer's bench and reset test and the flow are built).

signoff's kind "models" does not check that the corners are there, that the blocks are
transistors, or that a script's figure comes from a simulation. The project makes each true and
shows it: the locked limits name the three corners and every row is judged at each (report.json
lists a figure per corner); the cells hold only the kit's devices (sky130_fd_pr__*) and are
listed in [library] so that signoff supplies them, while the decks hold no model or cell of their
own; each figure is printed by ngspice or computed by benches/post/figures.py from the waveforms
that the same run wrote in its run folder, and that script fails, with no figure, on a missing or
garbled file.

CI (`.ci/run`) runs `make check` on a clean clone with an empty HOME. CI_TIME

## Design notes

- The technique that sets the IP apart, the all-NMOS pixel with in-pixel amplification and the
  clamped reset, is in cells/pixel.sp; each size carries its reason beside it.
- doc/design_review.rst names, for each finding of the design reviews (F1..F10, the second
  review's cases, C1..C9, D1..D5), the failing case, its severity, the fix, the test or run that
  covers it and its result. doc/failures.md keeps each design failure met on the
  way: what failed, its cause, its fix, the run that showed it.
- The sequencer's edges reach the plain decks through a recorded Icarus run of the RTL
  (scripts/timing.py, scripts/benchtiming.py), so the decks' timing is the RTL's own; the column
  bench runs the RTL itself in ngspice.
- References: Y. Degerli, "Monolithic active pixels with in-pixel amplification and reset noise
  suppression for charged particle detection in a 0.25 um digital CMOS process" (CEA Saclay
  report); N. T. Fourches, "Equivalent Noise Charge of Monolithic Active Pixel Sensors for use in
  charged particle detection".
