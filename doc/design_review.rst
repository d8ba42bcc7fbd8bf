Design review
=============

This table keeps the result of each design review of latent-column: for every finding, the case
that fails, how severe it is, the fix (or why there is none), the test or run that covers it, and
what that run gave. A row named in the "covered by" column gates CI through signoff/column.toml or
signoff/core.toml at every corner (tt, ss_cold, ff_hot); "pending" means that it stands in
signoff/pending with its reason, and CI prints it.

Unless a line says otherwise, a figure comes from the release run: `signoff run
signoff/column.toml` on a clean clone, the run whose table is in the README. In that run the four
pixels of the core, the column bias and the sampling stage are the drawn core, extracted (C only);
the other twelve pixels, the output followers, the level shifters and the rstb driver are
schematic. The crossings come from `make crossings` (section "Crossings" at the end).

Severity: **high**, a locked row or the column's function fails; **medium**, a margin, a budget or
a figure's meaning is wrong, so that a row could pass on a case the circuit does not have;
**low**, a result cannot be reproduced or read.

Review of the architecture (F1 to F10)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 22 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - F1
     - headroom stack does not close with g5v0d10v5 alone (ss_cold, 3.0 V: vclamp needs 1.53 V
       and vdd 3.11 V before margins)
     - high
     - Mcap and Mclamp native (nfet_05v0_nvt); the CS load native too, its gate on csen
       (cells/pixel.sp)
     - pixel bench, margins H1..H5 at the clamp instant and at S with 2000 e-; H6 in the dsstage
       bench; rows headroom_h1..h6 and headroom_h1_x..h5_x
     - met at every corner and at -20 / 60 C with 3.0 / 3.6 V: least margins H1 263, H2 120, H3 471, H4 361, H5 22.5, H6 404 mV over the corners and crossings (CI run and `make crossings`)
   * - F2
     - reset pedestal missing from the level plan (pd 70..90 mV below vrst at tt)
     - high
     - operating point taken at pd after rst falls; a dummy on pd driven by rstb, which rises
       only after Mrst is off (rstbdrv); vrst set below the replica by the pedestal
     - pixel bench through the real level shifters: rows reset_pedestal(_x), reset_order(_x)
     - met: pd - vrst 7.59 to 15.9 mV; rstb at least 0.32 ns after Mrst is off
   * - F3
     - CS current has no reference (1 uA at ss_cold, 3.5x at ff_hot); rst must fall 5 tau(cs)
       before the clamp opens
     - high
     - vrst from a replica of Mcs + Men in colbias; the clamp opens 5 ns after rst falls in fast
       mode, 10 ns in slow
     - rows cs_current(_x); reset_tau_cs
     - CS current 18.5 to 22.8 uA (limit 15..25) at every corner and crossing. The cs tail is
       1.18 to 1.25 ns against 0.5 ns: **pending** after three recorded attempts (failure notes,
       "reset_tau_cs"); what the tail leaves at the clamp is judged by over_range and settling,
       which are met
   * - F4
     - CVF chain under the plan's own 30 uV/e- floor (gain 3, follower 0.74)
     - high
     - pd capacitance and CS gain budgeted with the wire estimates, then the drawn core; CVF at
       col as its own row
     - rows cvf_col(_x) (pixel bench), cvf_fast, cvf_slow (linearity bench), cvf_core
       (signoff/core.toml)
     - CVF at col 32.4 to 40.1 uV/e- (floor 31.6) over the corners and crossings; at the outputs
       36.1 to 39.7 uV/e- (limit 20)
   * - F5
     - output followers' gate capacitance against the hold capacitors (alpha 0.8, read tau
       8..11 ns)
     - high
     - dsstage and outbuf sized as one network: Cs = Cr about 1 pF, half-size dummies on both
       sides of each switch
     - rows hold_alpha_*, hold_tau_*, hold_pedestal_* (dsstage bench); settling and linearity
     - met: alpha at most 0.576; hold tau at most 2.95 ns fast, 6.88 ns slow; pedestals -0.143 to
       -0.091 mV (at the crossings alpha at most 0.576, tau 3.00 / 7.01 ns)
   * - F6
     - offset share per device, not per pair: RSS 0.72 mV, 0.8 mV read one run in five
     - medium
     - followers of W L = 1000 um2; current-source units and the colbias diode enlarged
     - offset bench, 30 fixed seeds in both modes at every corner: rows offset_fast,
       offset_slow and their means (C8)
     - sigma 0.454 to 0.643 mV (limit 0.8), against 0.661 to 0.786 mV in the run before the
       cascoded sink (the change was not analysed further); the 0.5 mV stretch row is missed
       (stretch)
   * - F7
     - switching the sink's gate kicks the shared bias lines (vbp ripple, out_s 1..3 mV off)
     - high
     - the sink's gate stays on its bias and its current is steered; vbp from its own decoupled
       branch (cells/colbias.sp)
     - colbias bench on the sequencer's edges: rows bias_vbp, bias_sink
     - vbp error at most 0.0010 %, sink error at most 0.019 % at the three corners, at most 0.0015 % and 0.042 % at the crossings (colbias bench on the recorded edges, loaded by outbuf, schematic; section "Crossings"); the sink is cascoded, its cascode's gate filtered, since the sink's drain steps at each bias_en edge away from the nominal supply
   * - F8
     - the noise bench had no valid operating point (estimate near zero and passing)
     - high
     - pd and g_sf pinned at their transient levels through 1 GOhm paths that make no noise; the
       bench fails on a node more than 5 mV off
     - rows noise_pin_fast, noise_pin_slow; noise_fast, noise_slow
     - pin error at most 1.83 mV, at S and at the clamp's release; the noise estimate is in E1
   * - F9
     - level shifter at vdd 3.6 V with vdd18 1.6 V at ss, -20 C: skew beyond the 2.5 ns gap
     - high
     - shifter sized at that pairing; the sequencer's gaps of 2.5 ns
     - lvlshift bench: rows shifter_skew, shifter_skew_f9
     - skew at most 0.553 ns (limit 1.5); at most 0.634 ns at the crossings
   * - F10
     - Cs tracked only in P1 (lag up to 8 e-)
     - high
     - shs rises with rsel at P0; P0 + P1 is 40 ns in fast mode (the fast read 70 ns)
     - dsstage bench: rows track_lag_fast, track_lag_fast_hot_low; settling bench
     - lag -0.027 to -0.008 mV (budget 0.05 mV) at every corner and at ss / ff, 60 C, 3.0 V

Second review of the plan (cases 1 to 3)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, result
   * - 1
     - a mode change switched the bias at once but the timing only at the next frame, with valid
       still high
     - high
     - the mode level shifter is driven by the sequencer's registered mode (mode_q): the bias
       changes at a frame start, and valid is low for the frame after a mode change
     - tb/sequencer_cases_tb.sv (mode change mid-frame both ways, a pulse inside a frame): passes
       in `make unit`; the column bench turns the mode pin mid-frame both ways and counts every
       read marked valid: rows function_fast, function_slow, 0 misreads
   * - 2
     - settling and offset proved with deck timing that nothing ties to the sequencer
     - high
     - the column's plain decks take their edges from a recorded Icarus run of rtl/sequencer.sv
       (scripts/timing.py, scripts/benchtiming.py); the settling reference is the same RTL with
       its clock stretched 10x; between the modes the record plays the invalid frame that the
       sequencer reads after a mode change
     - scripts/timing.py fails on any recorded read that differs from the timing table; the
       linearity, offset, settling, noise, power, pixel and core decks read those records; the
       colbias, dsstage and lvlshift block benches still run their own edges
   * - 3
     - after a pause on run, the first frame was marked valid
     - medium
     - run low stops the sequencer at the end of the frame with every line low; valid is low for
       the first frame after run rises
     - tb/sequencer_cases_tb.sv: passes in `make unit`

Review of the first column (C1 to C9)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 22 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - C1
     - ss, 60 C, 3.0 V: H3 -35.7 mV, CS gain 2.25, CVF at col 19.0 uV/e-
     - high
     - native CS load with its gate on csen (cs at 0.76..1.56 V), Mcs W/L 2/0.5, enable W 6;
       failure notes "CS stage out of headroom"
     - rows headroom_h1_x..h5_x, cvf_col_x at -20 / 60 C with 3.0 / 3.6 V at every corner;
       `make crossings`
     - H3 at least 471 mV; CVF at col 32.4 uV/e- at ss, 60 C, 3.0 V (with low resistors too)
   * - C2
     - the column put pd 44 mV below vrst (rstb rose before Mrst was off), the pixel bench 35 mV
       above
     - high
     - rstbdrv: rstb rises only after rst has fallen below Mrst's threshold; the pixel bench
       drives through the real level shifters and rstbdrv; vrst re-trimmed (Rped) against the
       pedestal of the extracted core
     - rows reset_pedestal(_x), reset_order(_x), cs_current(_x) on the pixel bench through the
       shifters
     - met at every corner and crossing (F2, F3 above)
   * - C3
     - the outputs missed the followers' n-well capacitance (0.11 pF): error_fast 0.574 mV at
       ff_hot
     - high
     - the well junction inside outbuf (pd2nw, from the drawn well 28.55 x 52.46 um); Cs tracks
       over 40 ns in fast mode
     - rows settle_fast, settle_slow (settling bench, 1 pF per output)
     - settle_fast 0.188 to 0.272 mV, settle_slow 0.0908 to 0.365 mV (limit 0.5)
   * - C4
     - no wire estimates inside the pixel: coupling 0.81 -> 0.76, INL 0.8 -> 3.1 % at ss, 60 C,
       3.0 V
     - high
     - estimates on pd, cs, g_sf until the pixel was drawn; now the extracted core carries the
       real wiring (1276 fF in the core, signoff run signoff/core.toml in the CI run); Msf and Msel W 6, Mrst and its dummy on one pd strip
     - pixel, linearity and core benches on the extracted core
     - CVF at col 32.4 uV/e- at the worst crossing; INL at most 0.32 % FS (limit 2)
   * - C5
     - the noise estimate left out the CS noise held at the two clamp openings (19.0 printed
       against 21.8..25 e-)
     - medium
     - the pre-clamp noise is weighted at its four instants with a 16-read frame (a parameter of
       the post, --frame-reads); hold and clamp gains read at 1 MHz
     - rows noise_fast, noise_slow; tests/test_measure.py (instant weights, integration)
     - each clamp opening now through the clamp's own transfer: see E1
   * - C6
     - ss, 60 C, 3.0 V: the zero read after over-range read +70 e- off
     - high
     - the CS current from the trimmed replica, Msf W 6, the clamp 5 ns after rst in fast mode
     - rows over_range, over_range_x (pixel bench: 5000 e-, then 0 e-)
     - -38.8 to -6.98 e- (bound 40) at every corner and crossing, about 1 e- of margin at ss
       with low resistors, 60 C, 3.0 V (pixel bench at reltol 1e-5); reset_tau_cs stays pending
       (F3)
   * - C7
     - the settling measure's tests could not catch an out_r slip, a sign slip or a wrong instant
     - medium
     - synthetic outputs that ramp inside each phase, errors on out_r, negative errors, unequal
       values in both orders
     - tests/test_measure.py, with four slips kept as patches (tests/faults/measure_*.patch) that
       the tests apply to a copy
     - each slip fails a test; 27 tests pass on the measure as it is
   * - C8
     - a fixed S - R offset was invisible to every row
     - medium
     - rows on the mean of out_s - out_r over the 30 seeds, bounded by the hold pedestal budget
       (1 mV)
     - rows offset_mean_fast, offset_mean_slow
     - -0.547 to 0.326 mV
   * - C9
     - `make crossings` had no rule; the plot script's matplotlib was not installed
     - low
     - the target (scripts/crossings.py, scripts/crossings.toml with the two corners that put the
       kit's resistors and capacitors opposite to the transistors); `.ci/run` installs pytest,
       gdstk and matplotlib
     - `make crossings` (section "Crossings"); tests/test_crossings.py; `.ci/run` on a clean clone
       with an empty HOME
     - the plots and tests run on a clean clone; `make crossings` on the released design: every
       row met at every crossing but reset_tau_cs (pending, F3); bias_sink, missed at two
       crossings before, fixed by the cascoded sink (section "Crossings")

Review of the plan for the drawn core (D1 to D5)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 22 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - D1
     - probes of pixel 0's inner nets make loose nodes once the core is extracted; a listed
       cell without layout fails cvf_core
     - high
     - the noise, pixel and core decks instantiate core at their top level and probe through it;
       signoff/core.toml lists core alone; the CS current is read on a probe copy of Mcs
     - noise, pixel and core benches on the extracted core at every corner
     - the rows of those benches are judged on the extracted core; cvf_core 36.3 to 38.9 uV/e- (at
       least 20)
   * - D2
     - the model's gain chain held a (1 - alpha) loss the circuit does not have
     - high
     - model/column_model.sv: q/Cpd x CS gain x (1 - exp(-t_clamp/tau_cs)) x coupling x follower
       x outbuf, t_clamp taken from the lines' own edges; alpha only in the read tau and the hold
       pedestal; the model bench fits every block at the sequencer's recorded edges on the
       extracted core (benches/model/)
     - model_cvf at every corner (model bench)
     - cvf_error_pct 0.23 % at tt, 0.06 % at ss_cold, 0.19 % at ff_hot (at most 5 %; model bench,
       the CI run of 2026-12-23); fitted
       alpha 0.536 and read tau 2.59 ns at tt, fast, against 0.549 and 2.69 ns from the dsstage
       bench (schematic)
   * - D3
     - a fault that moves the model's figure cannot fail the agreement row
     - medium
     - project rows on the model's own figures: model_cvf_fast_floor and model_cvf_slow_floor
       (the plan's 30 uV/e- floor) and model_inl (2 % FS); the planted slip is aimed at the
       first
     - [[fault]] tests/faults/men_width.patch (Men drawn 0.6 um wide; the core rebuilt from it),
       fails = spec:model_cvf_fast_floor
     - caught at every corner: the model's fast CVF 28.1 / 27.2 / 29.1 uV/e- at tt / ss_cold /
       ff_hot while cvf_error_pct stayed at 0.46 / 0.47 / 0.19 % (signoff run --only faults,
       2026-12-23); caught again in the CI run
   * - D4
     - the sequencer misses 200 MHz at the slow Liberty on a stand-in flow
     - high
     - retimed: the read's and the frame's last cycles are decoded a cycle ahead into flops, each
       rising-edge line flop takes the next cycle's window from registers and constants, and each
       falling-edge flop copies its rising-edge flop with no logic between; the same outputs cycle
       for cycle (tb/sequencer_equiv_tb.sv against the first sequencer over 400000 random cycles,
       0 mismatches; the recorded edges byte-identical); flow/ runs ORFS sky130hd with CORNERS =
       slow fast (ss_n40C_1v60, ff_n40C_1v95) and a 5 % derate
     - flow_routed, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast (flow bench)
     - 0 route violations; setup / hold slack 0.118 / 0.490 ns at slow, 1.084 / 0.160 ns at fast
       (flow bench, routed sequencer, each corner timed alone, the CI run of 2026-12-23); the first
       sequencer in the same flow: -0.114 ns setup at slow
   * - D5
     - the 40 x 40 um vbp MIM and the hold MIMs squeeze the met3 rails
     - medium
     - vbp capacitor split into four units of 14.45 x 27.68 um; no unrelated met3 over or near a
       plate; the core 34.4 um wide
     - DRC of the core, Magic and KLayout (signoff/core.toml)
     - no violation; LVS 82 devices and 26 ports match (signoff run signoff/core.toml, CI run)

Review of the noise estimate and the datasheet (E1, E2)
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 22 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - E1
     - clamp openings weighted through cs's transfer to out_s, not the clamp's own
     - medium
     - the bench's clamp state; circuit unchanged (three attempts)
     - noise rows; tests/test_measure.py
     - fast 28.2..29.9, slow 29.4..30.9 e-; ss, 60 C, 3.0 V: 31.7, 33.0, pending
   * - E2
     - rst_n released 0.2 us after power-up: first valid frame 34..144 e- off
     - medium
     - datasheet: wait 3 us; over range, output range and rows narrowed
     - start-up runs (failure notes)
     - within 3.4 e- after 2 and 3 us

Crossings
---------

`make crossings` runs each block's shortest bench (pixel, colbias, dsstage, lvlshift) once at each
crossing of the architecture plan's section 5 and writes doc/crossings.rst (generated; its rows
are signoff's own tables, missed rows included). The run of 2026-12-23 on the released design
(24 runs, none failed; the pixel bench reads pixel 0 of the extracted core, the other benches are
schematic, and signoff's status says "on the schematic" for every row) read:

- Every row met at every crossing but reset_tau_cs (0.90 to 1.54 ns against 0.5 ns), which stands
  in signoff/pending after three recorded attempts (F3).
- Least margins over the six crossings and their -20 / 60 C, 3.0 / 3.6 V sweeps: H1 263 mV, H2
  120 mV, H3 471 mV, H4 361 mV, H5 22.5 mV (the sink's legs at ss transistors with low resistors,
  60 C, 3.0 V; the cascode 23.0 mV at ss, 60 C, 3.0 V), H6 404 mV; CVF at col 32.37 uV/e-
  (floor 31.6); CS current 18.5 to 22.8 uA; pd - vrst 7.6 to 15.9 mV; reset order at least
  0.32 ns.
- Over-range: -38.8 e- at ss transistors with low resistors, 60 C, 3.0 V and -37.8 e- at ss,
  60 C, 3.0 V (bound 40): met, with about 1 e- and 2 e- of margin; both trace back to the cs tail
  of F3, and the CS current that would shorten it costs CVF at col there (failure notes).
- bias_sink at most 0.042 % and bias_vbp at most 0.0015 % (colbias bench on the recorded edges);
  hold alpha at most 0.576, hold tau at most 3.00 ns fast and 7.01 ns slow, pedestals -0.181 to
  -0.069 mV, tracking lag -0.027 to -0.007 mV (dsstage bench); shifter skew at most 0.63 ns
  (lvlshift bench).

The first, partial run on an earlier column bias found bias_sink missed at ss, 60 C, 3.0 V
(0.42 %) and ff, 60 C, 3.0 V (0.17 %); the cascoded sink of F7 is its fix (failure notes, "column
sink cascode against the crossings' bias_en steps").
