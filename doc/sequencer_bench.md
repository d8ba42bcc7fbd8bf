# Sequencer bench and reset test

Two Icarus benches judge the sequencer (rtl/sequencer.sv). The reset test shows that no output is
unknown once reset is released. The sequencer bench runs the sequencer into the column model
(model/column_model.sv) and reads every charge back. Both run through scripts/rtlbench.py, which
compiles the bench, passes its lines through as it runs, and prints one count. It exits non-zero
when a source is missing, Icarus fails, or the bench stops before its end line.

| command | bench | figure | row |
|---|---|---|---|
| `make reset-test` | tb/sequencer_reset_tb.sv | `unknown_outputs` | sequencer_reset, 0 |
| `make seq-bench` | tb/sequencer_bench_tb.sv | `failures` | sequencer_bench, 0 |

`signoff sim signoff/column.toml reset` and `... sequencer` run the same commands as signoff's
command benches. Neither depends on a process corner, so both run once (`no_corners`). The make
targets exit 1 on any count; signoff judges the count itself.

## Results

`signoff sim signoff/column.toml sequencer --corner tt` and `... reset --corner tt`, on
2026-12-23, with the model's fitted parameters model/params/tt.params:

| figure | value | limit |
|---|---|---|
| `failures`, sequencer bench | 0 | 0 |
| worst valid read of 0..2000 e-, fast / slow | 12.2 / 3.6 e- off | 40 e- |
| `unknown_outputs`, reset test | 0 | 0 |
| the planted fault (`signoff run --only faults`) | caught, 67 failures | |

## Reset test

You hold rst_n low for four cycles with mode and run at X, then release it between clock edges
and give both pins known values. The bench then checks each of the 15 output bits (every line,
row[3:0], sample_s, sample_r, valid, mode_q) a quarter cycle after every clock edge, both edges,
for 700 cycles. Over that time the sequencer reads a fast frame, changes mode and stops after a
slow frame. `unknown_outputs` is the number of bits that were X or Z at any check, and each is
printed when it is first seen.

tests/cases holds two sequencer copies that the test must fail: one with the frame's mode
register left out of the reset (mode_q is X until the first frame) and one with sample_r
undriven (Z). tests/test_rtlbench.py expects exactly one unknown output from each.

## Sequencer bench

### Scenario

The clock is 200 MHz. The charges come from a fixed seed: seven reads in eight draw 0..2000 e-,
and one draws 2100..5000 e-, past full scale. Pins change in the middle of a read, away from clock
edges.

| frames | mode | event |
|---|---|---|
| 1, 2 | fast | reset released; mode pin to slow in frame 2 |
| 3, 4 | slow | mode pin to fast in frame 4 |
| 5, 6 | fast | a mode pulse that starts and ends within frame 6 |
| 7 | fast | run low in frame 7, idle 600 ns, run high |
| 8 | fast | mode pin to slow in frame 8 |
| 9, 10 | slow | run low in frame 10, idle 450 ns, run high |
| 11, 12 | slow | rst_n pulse of three cycles in frame 12 |
| 13, 14 | slow | mode pin to fast in frame 14 |
| 15, 16 | fast | rst_n pulse in frame 16 |
| 17, 18 | fast | run low in frame 18; the bench ends after that frame |

The bench judges 270 reads, of which 72 fast and 54 slow are valid. It simulates 26.8 us and
takes about 9 s.

### Reference

The bench keeps its own record of the reads that must happen, from the pins and the sequencer's
documented rules. It does not use the sequencer's state.
- mode and run each pass two flops, and reset clears them.
- When the sequencer is idle, a frame starts at the first rising edge at which run is seen high.
  When a frame ends, the next one starts at once if run is still seen high, in the mode seen then.
- A frame is 16 reads of 14 cycles (fast) or 25 cycles (slow).
- valid is high only for a frame that follows a frame of the same mode with no stop or reset
  between them.
- A reset drops the read in progress.

Each expected read carries its start time, row, mode, valid and charge. The bench sets q_e to the
next read's charge 1 ns after each read starts, and the model takes it when rsel rises.

### Readout and conversion

For each read that the sequencer makes, the bench records its start (rsel rising), and row and
mode_q 0.1 ns later. At sample_s rising, it records out_s and valid; at sample_r rising, out_r.

The conversion factor comes from a calibration on known reads, not from the model's parameters. A
second model instance, on the same parameter file, is driven by the bench's own lines. Their edges
are typed in from the read timing table of the datasheet and do not come from the sequencer. That
instance reads 0, 1000, 2000, 500, 1500 and 250 e- in each mode. Each charge is read three times,
and only the last read is kept, so no earlier charge is left in it. A least-squares line through
those six reads gives each mode's offset and gain. With the fitted model/params/tt.params, the
gain is 37.05 uV/e- (fast) and 37.85 uV/e- (slow), and the worst calibration residual is 2.7 e-
(fast) and 3.4 e- (slow). The bench rejects a calibration whose residual exceeds 10 e-.

This way, a conversion factor is taken only from reads whose timing is known to be right. A
sequencer that moves an edge that the model's gain depends on reads off this line. A fit through
the bench's own reads would follow such a move instead.

### Failures

Each failure is printed as it is found, with its frame, row, mode and time. The bench then prints
the worst valid read of 0..2000 e- in each mode, and `failures = N`. It counts one failure for each of these cases:

| case | failure |
|---|---|
| an expected read with no read starting within 0.5 ns of it | missing read |
| a read without sample_s or sample_r | missing sample |
| a read that starts where none is expected | unexpected read |
| row or mode_q other than the reference's | row, mode |
| valid other than the reference's | valid |
| a valid read of 0..2000 e- more than 40 e- (2% of full scale) off its charge | misread |
| a valid read past full scale that reads under 1960 e- | over-range misread |
| fewer than 48 valid reads judged in a mode, or an unusable calibration | coverage |

A charge past full scale is outside the range that the specification holds to 2%. Such a read
must read as full scale at least (the model clips higher), so that it is never taken for a
smaller charge. The read after it is judged like any other read.

### Planted fault

tests/faults/valid_after_mode.patch drops the mode comparison from valid's next state, so the
first frame after a mode change is marked valid. On the stub model, the bench counts 64 valid
failures, one for each read of frames 3, 5, 9 and 15. On the fitted model, it counts 67: the same
64, and three reads that are also more than 40 e- off their charge. These are the first reads in
the new mode, in frames 3, 9 and 15. The fast one reads 1698 e- as 1399.8 e-. To remake the patch against another
sequencer, drop the mode term from the line that sets valid at a frame start, then
`diff -u` the two copies.

tests/test_rtlbench.py runs the bench on a stub model of known gains (tests/cases/column_model_stub.sv,
40 and 36 uV/e-). The tests check that the calibration gives those gains, and that 39 e- of error
passes while 41 e- fails every valid in-range read, in both signs. A doubled gain, reads clipped
under full scale, a sequencer that keeps valid after a mode change, a sequencer without sample_r,
and a missing model must each fail.
