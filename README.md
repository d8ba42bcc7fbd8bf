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
   |-- colbias: ibias mirror, cascoded column sink steered by bias_en (gate kept biased),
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
and digital drive, post/ for the measurements, model/ for the model bench), rtl/ and tb/ (the
sequencer, its cases, reset test and self-checking bench), model/ (the real-number model and its
fitted parameters per corner), flow/ (the sequencer's stock OpenROAD flow), scripts/ (gm/ID
tables, the sequencer's recorded edges for the decks, crossings, tables and plots), signoff/
(configurations, locked limits, open items), tests/ (unit tests, tests/cases/ for inputs written
here, tests/faults/ for the planted bugs), doc/ (datasheet, benches, model, sequencer bench, design
review table, crossings, failure notes).

## Results

Figures from the CI run of 2026-12-24 on a clean clone of commit ea652bb (`.ci/run` with an empty
HOME, 2464 s on this machine's 8 cores: over the CI's 1800 s budget, and each corner's settling
run takes 18 to 20 minutes, over the 8-minute bound for one run; see the failure notes, "settling
bench: a looser reltol to shorten CI"). It ends in `signoff run` on signoff/column.toml (SIGNOFF
OPEN: 65 of 69 spec items passed; the four open are reset_tau_cs, noise_slow, noise_fast_hot_low
and noise_slow_hot_low, all in signoff/pending; the three planted faults were caught) and on
signoff/core.toml (SIGNOFF PASS). scripts/results_table.py turned that run's
spec/values.csv and table.md into this table.

- typical is tt (3.3 V, 27 C); worst is signoff's worst over the locked corners tt, ss_cold (ss,
  3.0 V, -20 C) and ff_hot (ff, 3.6 V, 60 C), and, for rows named _x, over -20 / 60 C with 3.0 /
  3.6 V at each corner.
- mismatch sigma is given for the rows judged on the sigma of 30 fixed mismatch seeds, at tt and
  the worst over the corners.
- Noise is an estimate from .noise with a 16-read frame plus kT/C, not a periodic noise analysis.
- netlist says what was simulated: "extracted core" is the drawn core (four pixels, column bias,
  sampling stage; C-only extraction) with the rest of the column schematic; "schematic" is a
  block bench on the hand-written netlist; "model and extracted core" is the model bench, which
  fits the real-number model to a transistor read of the extracted core at the same corner;
  "RTL" and "routed sequencer" are the logic's benches, which run once (their where says tt).
- The status is signoff's own wording, which says "on the schematic" for the transistor rows of
  this configuration; the netlist column says what was simulated.
- The rows after flow_hold_fast are the project's own (the design reviews' findings and the
  model's own figures).

| row | limit | typical | worst | where | mismatch sigma | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| function_fast_tt | at most 0 | 0 | 0 | tt | - | reads | extracted core | met on the schematic |
| function_slow_tt | at most 0 | 0 | 0 | tt | - | reads | extracted core | met on the schematic |
| function_fast | at most 0 | 0 | 0 | tt | - | reads | extracted core | met on the schematic |
| function_slow | at most 0 | 0 | 0 | tt | - | reads | extracted core | met on the schematic |
| cvf_fast | at least 20 | 37.13 | 36.137 | ss_cold | - | uV/e- | extracted core | met on the schematic |
| cvf_slow | at least 20 | 37.91 | 36.71 | ss_cold | - | uV/e- | extracted core | met on the schematic |
| inl_fast | at most 2 | 0.1765 | 0.26236 | ss_cold | - | % FS | extracted core | met on the schematic |
| inl_slow | at most 2 | 0.2249 | 0.32392 | ff_hot | - | % FS | extracted core | met on the schematic |
| offset_fast | at most 0.8 | - | - | tt | 0.5132 at tt, 0.51315 worst | mV | extracted core | met on the schematic |
| offset_slow | at most 0.8 | - | - | ss_cold | 0.5602 at tt, 0.64219 worst | mV | extracted core | met on the schematic |
| offset_fast_stretch | at most 0.5 | - | - | tt | 0.5132 at tt, 0.51315 worst | mV | extracted core | missed on the schematic (stretch) |
| offset_slow_stretch | at most 0.5 | - | - | ss_cold | 0.5602 at tt, 0.64219 worst | mV | extracted core | missed on the schematic (stretch) |
| settle_fast | at most 0.5 | 0.2244 | 0.27286 | ss_cold | - | mV | extracted core | met on the schematic |
| settle_slow | at most 0.5 | 0.2114 | 0.36339 | ff_hot | - | mV | extracted core | met on the schematic |
| noise_fast | at most 30 | 29.57 | 29.882 | ff_hot | - | e- rms | extracted core | met on the schematic |
| noise_slow | at most 30 | 30.66 | 30.911 | ff_hot | - | e- rms | extracted core | missed on the schematic |
| noise_fast_stretch | at most 15 | 29.57 | 29.882 | ff_hot | - | e- rms | extracted core | missed on the schematic (stretch) |
| noise_slow_stretch | at most 15 | 30.66 | 30.911 | ff_hot | - | e- rms | extracted core | missed on the schematic (stretch) |
| power_fast | at most 1.2 | 1.161 | 1.1611 | tt | - | mW | extracted core | met on the schematic |
| power_slow | at most 0.55 | 0.5294 | 0.52938 | tt | - | mW | extracted core | met on the schematic |
| model_cvf | at most 5 | 0.2302 | 0.23016 | tt | - | % | model and extracted core | met on the schematic |
| sequencer_bench | at most 0 | 0 | 0 | tt | - | failures | RTL and model | met |
| sequencer_reset | at most 0 | 0 | 0 | tt | - | outputs | RTL | met |
| flow_routed | at most 0 | 0 | 0 | tt | - | violations | routed sequencer | met |
| flow_setup_slow | at least 0 | 0.1179 | 0.1179 | tt | - | ns | routed sequencer | met |
| flow_hold_slow | at least 0 | 0.4901 | 0.4901 | tt | - | ns | routed sequencer | met |
| flow_setup_fast | at least 0 | 1.084 | 1.0841 | tt | - | ns | routed sequencer | met |
| flow_hold_fast | at least 0 | 0.1597 | 0.1597 | tt | - | ns | routed sequencer | met |
| hold_alpha_fast | at most 0.67 | 0.5487 | 0.5756 | ff_hot | - |  | schematic | met on the schematic |
| hold_alpha_slow | at most 0.67 | 0.5326 | 0.56038 | ff_hot | - |  | schematic | met on the schematic |
| hold_pedestal_s_fast | at least -1, at most 1 | -0.1281 | -0.143 | ff_hot | - | mV | schematic | met on the schematic |
| hold_pedestal_r_fast | at least -1, at most 1 | -0.114 | -0.128 | ff_hot | - | mV | schematic | met on the schematic |
| hold_pedestal_s_slow | at least -1, at most 1 | -0.115 | -0.137 | ff_hot | - | mV | schematic | met on the schematic |
| hold_pedestal_r_slow | at least -1, at most 1 | -0.094 | -0.104 | ff_hot | - | mV | schematic | met on the schematic |
| hold_tau_fast | at most 3.33 | 2.688 | 2.9516 | ff_hot | - | ns | schematic | met on the schematic |
| hold_tau_slow | at most 8.33 | 6.258 | 6.8819 | ff_hot | - | ns | schematic | met on the schematic |
| track_lag_fast | at least -0.05, at most 0.05 | -0.0108 | -0.0122 | ss_cold | - | mV | schematic | met on the schematic |
| track_lag_fast_hot_low | at least -0.05, at most 0.05 | - | -0.0271 | ss_cold temp=60 vdd=3.0 | - | mV | schematic | met on the schematic |
| headroom_h6 | at least 0 | 539.6 | 407.47 | ss_cold | - | mV | schematic | met on the schematic |
| shifter_skew | at most 1.5 | 0.4936 | 0.55279 | ss_cold | - | ns | schematic | met on the schematic |
| shifter_skew_f9 | at most 1.5 | - | 0.47043 | ss_cold vdd=3.6 | - | ns | schematic | met on the schematic |
| offset_mean_fast | at least -1, at most 1 | -0.3722 | -0.55174 | ss_cold, mean of 30 samples | - | mV | extracted core | met on the schematic |
| offset_mean_slow | at least -1, at most 1 | 0.3187 | 0.31872 | tt, mean of 30 samples | - | mV | extracted core | met on the schematic |
| noise_fast_hot_low | at most 30 | - | 31.674 | ss_cold temp=60 vdd=3.0 | - | e- rms | extracted core | missed on the schematic |
| noise_slow_hot_low | at most 30 | - | 32.96 | ss_cold temp=60 vdd=3.0 | - | e- rms | extracted core | missed on the schematic |
| noise_pin_fast | at most 5 | 1.164 | 1.8344 | ss_cold | - | mV | extracted core | met on the schematic |
| noise_pin_slow | at most 5 | 1.036 | 1.3356 | ff_hot | - | mV | extracted core | met on the schematic |
| headroom_h1 | at least 0 | 412.2 | 263.81 | ss_cold | - | mV | extracted core | met on the schematic |
| headroom_h2 | at least 0 | 472.8 | 440.04 | ff_hot | - | mV | extracted core | met on the schematic |
| headroom_h3 | at least 0 | 927.5 | 716.64 | ss_cold | - | mV | extracted core | met on the schematic |
| headroom_h4 | at least 0 | 888.4 | 367 | ss_cold | - | mV | extracted core | met on the schematic |
| headroom_h5 | at least 0 | 82.75 | 58.203 | ff_hot | - | mV | extracted core | met on the schematic |
| headroom_h1_x | at least 0 | - | 263.81 | ss_cold temp=-20 vdd=3.0 | - | mV | extracted core | met on the schematic |
| headroom_h2_x | at least 0 | - | 160.06 | ff_hot temp=-20 vdd=3.6 | - | mV | extracted core | met on the schematic |
| headroom_h3_x | at least 0 | - | 500.51 | ss_cold temp=60 vdd=3.0 | - | mV | extracted core | met on the schematic |
| headroom_h4_x | at least 0 | - | 367 | ss_cold temp=-20 vdd=3.0 | - | mV | extracted core | met on the schematic |
| headroom_h5_x | at least 0 | - | 23.04 | ss_cold temp=60 vdd=3.0 | - | mV | extracted core | met on the schematic |
| cvf_col | at least 31.6 | 37.34 | 36.209 | ss_cold | - | uV/e- | extracted core | met on the schematic |
| cvf_col_x | at least 31.6 | - | 32.644 | ss_cold temp=60 vdd=3.0 | - | uV/e- | extracted core | met on the schematic |
| cs_current | at least 15, at most 25 | 20.17 | 21.3 | ff_hot | - | uA | extracted core | met on the schematic |
| cs_current_x | at least 15, at most 25 | - | 22.79 | ff_hot temp=-20 vdd=3.6 | - | uA | extracted core | met on the schematic |
| reset_pedestal | at least 0, at most 70 | 11.34 | 11.34 | tt | - | mV | extracted core | met on the schematic |
| reset_pedestal_x | at least 0, at most 70 | - | 7.592 | ss_cold temp=60 vdd=3.6 | - | mV | extracted core | met on the schematic |
| reset_order | at least 0 | 0.469 | 0.325 | ff_hot | - | ns | extracted core | met on the schematic |
| reset_order_x | at least 0 | - | 0.317 | ff_hot temp=-20 vdd=3.6 | - | ns | extracted core | met on the schematic |
| over_range | at least -40, at most 40 | -13.08 | -15.075 | ss_cold | - | e- | extracted core | met on the schematic |
| over_range_x | at least -40, at most 40 | - | -37.832 | ss_cold temp=60 vdd=3.0 | - | e- | extracted core | met on the schematic |
| reset_tau_cs | at most 0.5 | 1.245 | 1.2449 | tt | - | ns | extracted core | missed on the schematic |
| bias_vbp | at most 0.1 | 0.0007362 | 0.0010045 | ss_cold | - | % | schematic | met on the schematic |
| bias_sink | at most 0.1 | 0.01036 | 0.019348 | ss_cold | - | % | schematic | met on the schematic |
| model_cvf_fast_floor | at least 30 | 37.05 | 35.955 | ss_cold | - | uV/e- | model and extracted core | met on the schematic |
| model_cvf_slow_floor | at least 30 | 37.85 | 36.68 | ss_cold | - | uV/e- | model and extracted core | met on the schematic |
| model_inl | at most 2 | 0.2132 | 0.27661 | ss_cold | - | % FS | model and extracted core | met on the schematic |

The one row not met, reset_tau_cs, stands in signoff/pending with its reason, its best figure and
its three recorded attempts; CI prints that list. The column bench's reads at tt (the column bench at tt in the same CI run, extracted core; made by scripts/plot_column.py):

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
| width x height | 34.40 x 302.07 um (10391 um2) | `make layout` |
| pixel pitch | 20.00 x 10.50 um | `make layout` |
| DRC | no violation (Magic and KLayout) | signoff run signoff/core.toml, CI run |
| LVS | 82 devices and 26 ports match (netgen) | same run |
| extracted wiring | about 1.28 pF in all (C only) | same run |
| cvf_core (hs - hr per electron, fast) | 37.3 uV/e- at tt, 36.3 to 38.9 over the corners (limit 20 at every corner) | same run |

![the drawn core](doc/core_layout.png)

## On a fresh machine

The EDA tools (ngspice 45 with its Icarus bridge, Icarus Verilog, Yosys, Magic, netgen, KLayout,
OpenROAD-flow-scripts, the SKY130 kit under $PDK_ROOT) and `signoff` come with the machine;
`.ci/run` installs the Python packages (pytest, gdstk, matplotlib), or you install them with
`python3 -m pip install pytest gdstk matplotlib`.

    make column     # the main job: the whole column at typical, both modes, prints every read
    make check      # the tests: build, unit and sequencer tests, then signoff run (what CI runs)

`make column` takes about 5 minutes on this machine (the build about 6 seconds, the column bench
264 s on one core in the CI run). It builds the gm/ID tables, the sequencer, its recorded edges and the core's
layout, then runs the column bench at tt: the sequencer itself in ngspice through d_cosim, the
whole column as transistors with the core extracted, a charge pattern in both modes and a mode
change in the middle of a frame. It prints one line per read, in time order:

    #  time (ns)  mode  valid  charge (e-)  signal (mV)  error (e-)
    #    1342.71  fast      1       2000.0      73.5192         0.8

- time is the read's S sample; mode comes from the read's own phase lengths; valid is the
  sequencer's flag; charge is what the bench put on pd0 for that read; signal is out_s - out_r.
- The first frame after reset (16 reads) and the first frame after a mode change are warm-up
  frames: the sequencer keeps valid low there, as the column's bias, the bias DAC's vclamp and
  the hold capacitors start from the operating point with every line low, or from the other
  mode's levels. The very first read is far off (-838 mV at tt: its samples are taken before the
  bus and the hold nodes reach their running levels) and the next ones creep towards zero; you
  never use a read whose valid is low.
- error is printed for valid reads only: the read's distance, in electrons, from the straight
  line fitted through all valid reads of its mode. A **misread** is a valid read more than 40 e-
  (2 % of the 2000 e- full scale) off that line, a valid read of unknown timing, or a valid read
  missing against the 16 fast and 9 slow that the pattern must give.

After the reads it prints, per mode, `misreads_<mode>` (0 passes), `reads_<mode>` (valid reads
found), `slope_<mode>_uv_per_e` (the conversion factor) and `worst_<mode>_e` (the largest error).

Other targets:

    make sim BENCH=linearity CORNER=ss_cold            # one bench at one corner
    make sim BENCH=pixel CORNER=ss_cold AT="temp=60"   # the same with temperature or vdd set
    make sim BENCH=pixel CROSSING=ss_rc_low            # one bench at a named crossing
    make crossings                                     # every block bench at every crossing
    make layout                                        # the core's GDS alone (build/gds)

The crossings are ss_hot_low, ff_hot_low, ff_cold_high, ss_supplies, ss_rc_low and ff_rc_high
(scripts/crossings.py lists what each sets). A bench's run folder, with its deck, log and
waveforms, is under build/sim/.

## Sign-off

The project needs `signoff` (installed on the machine, with its help: `signoff help`). It judges
every row of the specification on ngspice runs of the project's benches at each corner and over
30 fixed mismatch seeds where matching matters, and the drawn core's DRC, LVS and extraction. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed stands in signoff/pending. The project writes no runner, parser or judge of its own for
what signoff checks. Two configurations: signoff/core.toml (the drawn core alone; it ends SIGNOFF
PASS) and signoff/column.toml (the whole column with the core extracted, the model bench, the
sequencer's bench and reset test and its flow; it ends SIGNOFF OPEN while reset_tau_cs and the
noise rows named in signoff/pending are missed).

signoff's kind "models" does not check that the corners are there, that the blocks are
transistors, or that a script's figure comes from a simulation. The project makes each true and
shows it: the locked limits name the three corners and every row is judged at each (report.json
lists a figure per corner); the cells hold only the kit's devices (sky130_fd_pr__*) and are
listed in [library] so that signoff supplies them, while the decks hold no model or cell of their
own; each figure is printed by ngspice or computed by benches/post/figures.py from the waveforms
that the same run wrote in its run folder, and that script fails, with no figure, on a missing or
garbled file.

CI (`.ci/run`) runs `make check` on a clean clone with an empty HOME. The run of 2026-12-24 on
commit ea652bb took 2464 s on this machine's 8 cores: 2032 s for the spec rows of
signoff/column.toml, 292 s for its planted faults, and about 2 minutes for the build, the tests and
signoff/core.toml together. That is over the CI's budget on three counts, which stand open: the
spec rows' ngspice runs add up to about 4.1 core-hours (the budget is 3), the settling bench's
one run a corner, two copies of the column at reltol 1e-4 with gear, takes 18 to 20 minutes on one
core (the bound is 8 minutes a run) and, as it starts once the 90 offset runs are under way, holds
the whole run past 1800 s. The failure notes keep what was tried on the settling bench.

## Design notes

- The technique that sets the IP apart, the all-NMOS pixel with in-pixel amplification and the
  clamped reset, is in cells/pixel.sp; each size carries its reason beside it.
- doc/design_review.rst names, for each finding of the design reviews (F1..F10, the second
  review's cases, C1..C9, D1..D5, E1, E2), the failing case, its severity, the fix, the test or run that
  covers it and its result. doc/failures.md keeps each design failure met on the
  way: what failed, its cause, its fix, the run that showed it.
- The sequencer's edges reach the plain decks through a recorded Icarus run of the RTL
  (scripts/timing.py, scripts/benchtiming.py), so the decks' timing is the RTL's own; the column
  bench runs the RTL itself in ngspice.
- The real-number model (model/column_model.sv, doc/model.md) is fitted at each corner by the
  model bench from block runs on the extracted core, and checked there against a transistor read
  of the same pattern; `make records` runs its long records (doc/model_records.md). The
  sequencer's self-checking bench drives the model with the sequencer (doc/sequencer_bench.md).
- The sequencer meets 200 MHz at ss_n40C_1v60 and ff_n40C_1v95 after the stock ORFS sky130hd flow
  (`make flow`, about 2 minutes; flow/).
- References: Y. Degerli, "Monolithic active pixels with in-pixel amplification and reset noise
  suppression for charged particle detection in a 0.25 um digital CMOS process" (CEA Saclay
  report); N. T. Fourches, "Equivalent Noise Charge of Monolithic Active Pixel Sensors for use in
  charged particle detection".
