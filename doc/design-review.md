# latent-column: design review table

For each finding of the design review of the architecture (plan v1 to v2), and for each case of
the second review of the plan, the test or run that shows it answered, and its result. Figures are
schematic (no layout is drawn yet) and come from the bench named beside them, in the CI run of
2026-12-22 whose table is in the README; "tt" is the typical
corner of the locked limits (tt, 3.3 V, 27 C). Rows marked "row" gate CI through
signoff/column.toml at every corner; "pending" means the row stands in signoff/pending.

## Findings of the design review

| # | finding | answered by | test or run | result at typical |
|---|---|---|---|---|
| F1 | headroom stack does not close with g5v0d10v5 alone | native nfet_05v0_nvt for Mcap and Mclamp (cells/pixel.sp) | pixel bench, margins H1..H5 in the transient at the clamp instant and at S with 2000 e-; H6 in the dsstage bench; rows headroom_h1..h6 | H1 428, H2 1262, H3 257, H4 907, H5 583 mV; H6 412 mV (pixel and dsstage benches, tt, schematic, the README's run); worst corner ss_cold: H3 120 mV, H6 119 mV |
| F2 | reset pedestal missing from the level plan | operating point taken at pd after rst falls; half-size dummy on pd driven by rstb; vrst set below the replica by the pedestal | pixel bench prints pedestal_mv and the margins with pd after the pedestal | pedestal -35 mV (pd ends above vrst: the dummy over-compensates), taken into vrst (pixel bench, tt) |
| F3 | CS current has no reference; rst must fall 5 tau(cs) before the clamp | vrst from a replica of Mcs + Men in colbias; the sequencer opens the clamp 5 ns after rst in fast mode (10 ns in slow) | pixel bench prints cs_current_ua, cs_gain, tau_cs_ns, tau_cs_tail_ns; row reset_tau_cs | CS current 19.2 uA tt, 17.5 ss_cold, 21.1 ff_hot (pixel bench; against 1 uA to 3.5x without the replica in the review's hand calculation); tau(cs) tail 1.03 ns against 0.5 ns: **pending** |
| F4 | CVF chain inconsistent | pd capacitance and follower gain printed; CVF measured on the whole column | pixel bench (pd_cap_ff, cs_gain, coupling, follower_gain); linearity bench, rows cvf_fast, cvf_slow | pd 11.8 fF, CS gain 3.8, coupling 0.81, follower 0.83 (pixel bench, tt); CVF at the outputs 38.5 uV/e- fast, 39.5 slow at tt, 35.8 at ss_cold (linearity bench) |
| F5 | output followers' gate capacitance against the hold capacitors | Cs = Cr = 0.99 pF with followers of W L = 1000 um2 sized as one network; half-size dummies on both sides of each switch | dsstage bench: alpha, hold tau, pedestals, held error; rows hold_alpha_*, hold_tau_*, hold_pedestal_*; settling and linearity (scrambled order) benches | alpha 0.55, hold tau 2.6 ns fast / 6.0 ns slow, pedestals under 0.05 mV (dsstage bench, tt) |
| F6 | offset share per device, not per pair | the followers' W L 1000 um2; the 9 + 9 current-source units and the colbias diode enlarged from W/L 4/2 to 8/4 (same W/L, four times the area) | offset bench, 30 fixed seeds, both modes, every corner; rows offset_fast, offset_slow | sigma 0.55 mV fast, 0.63 mV slow at tt; worst 0.63 mV (30 seeds at each corner, offset bench); the 0.5 mV stretch row is missed |
| F7 | switching the sink's gate kicks the bias lines | the sink's gate stays on its bias; its current is steered between col and a dump follower; vbp from its own unswitched branch with about 5 pF of decoupling | colbias bench: vbp_err_pct, sink_err_pct at each sampling and read instant; rows bias_vbp, bias_sink | vbp 0.014%, sink 0.052% at tt; worst 0.018% and 0.055% at ss_cold (colbias bench) |
| F8 | noise bench has no valid operating point | pd and g_sf pinned at their transient levels through 1 GOhm paths that make no noise | noise bench prints pin_err_fast_mv, pin_err_slow_mv; rows noise_pin_fast, noise_pin_slow (5 mV) | 0.88 mV fast, 0.16 mV slow at tt; worst 0.88 mV (noise bench); the estimate is 19.0 e- rms fast, 18.4 slow at tt |
| F9 | level shifter at the worst supply pairing | shifter sized at vdd 3.6 V with vdd18 1.6 V at ss, -20 C; the sequencer's gaps of 2.5 ns | lvlshift bench at every corner and at that pairing; rows shifter_skew, shifter_skew_f9 (skew + 1 ns within the 2.5 ns gap) | skew 0.49 ns tt; 0.47 ns at the pairing (lvlshift bench, schematic) |
| F10 | Cs tracked only in P1 | shs rises with rsel at P0 (the sequencer's timing); Cs tracks over P0 + P1 | dsstage bench track_lag_mv (row track_lag_fast); column bench on the 2000 -> 0 step | lag 0.47 mV at tt against the 0.05 mV budget (block bench with a bench follower on col): **pending**; in the whole column the 2000 -> 0 steps read within the 40 e- bound and settle within 0.5 mV at every corner (column and settling benches) |

## Cases of the second review of the plan

| # | case | status | test or run |
|---|---|---|---|
| 1 | a mode change switched the bias at once but the timing only at the next frame, with valid still high | fixed: the mode level shifter is driven by the sequencer's registered mode (mode_q), so the bias changes only at a frame start, and valid is low for the frame after a mode change | tb/sequencer_cases_tb.sv (mode change mid-frame in each direction, and a pulse inside a frame, which is ignored); the column bench turns the mode pin mid-frame in each direction and counts every read marked valid |
| 2 | settling and offset proved with deck timing that nothing ties to the sequencer | fixed: every plain deck takes its control edges from a recorded run of rtl/sequencer.sv in Icarus at each build (scripts/timing.py, scripts/benchtiming.py); the settling reference is the same RTL run with its clock stretched 10x | scripts/timing.py checks every recorded read against the timing table and fails on a difference; linearity, offset, settling, noise and power benches |
| 3 | after a pause on run, the first frame was marked valid | fixed: run low stops the sequencer at the end of the frame with every line low; valid is low for the first frame after run rises | tb/sequencer_cases_tb.sv (run low mid-frame: the frame completes, no line left high; valid low for the first frame after the restart) |
