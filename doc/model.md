# Real-number model of the column

`model/column_model.sv` models one read of the column in SystemVerilog real numbers, for Icarus
Verilog (`iverilog -g2012`). You drive it with the sequencer's lines and a charge per read; it gives
you out_s and out_r in volts. Its parameters come from a text file per corner, fitted by the model
bench on the extracted core at that corner.

## Interface

```
module column_model #(
    parameter        PARAMS = "model/params/tt.params",
    parameter int    SEED   = 0
) (
    input  logic rst, clamp, csen, rsel, bias_en, shs, shr, mode_q,  // the sequencer's lines
    input  real  q_e,            // charge on pd0 for the read now starting, electrons
    output real  out_s, out_r    // the two outputs, volts
);
```

| port or parameter | meaning |
|---|---|
| rst clamp csen rsel bias_en shs shr mode_q | the sequencer's outputs (rtl/sequencer.sv), mode_q selects the fast (0) or slow (1) parameters |
| q_e | the read's charge in electrons; the model reads it 10 ps after rsel rises, so you may set it on that edge |
| out_s, out_r | the outputs; read out_s at sample_s and out_r at sample_r, as the column's user does |
| PARAMS | the parameter file; a missing file, a missing parameter or a garbled line is a `$fatal` at time 0 |
| SEED | 0 gives the nominal column; any other value adds one mismatch draw of the S - R offset per mode, at the file's sigma (`make records` uses 1..1000) |

PARAMS is an untyped parameter holding a string: Icarus 13 cannot pass one typed `string` parameter
to another, so a bench that forwards its own parameter would fail to elaborate.

## What it computes

Each read, in the order the lines give:

| step | equation | parameters |
|---|---|---|
| charge, at rsel's rise | v_pd = q_e x q / Cpd | cpd_ff |
| CS stage | cs step = G v_pd (1 + k v_pd), clipped at cs_clip | cs_gain, cs_k2, cs_clip |
| reset | after rst falls, cs settles as exp(-t / tau_cs); when the clamp falls, t_clamp after rst, the share 1 - exp(-t_clamp / tau_cs) is done | tau_cs_ns |
| clamp and coupling | g_sf = vclamp while clamp is high; afterwards coupling x (cs - cs at the clamp) | coupling |
| pixel follower | col = col0 + a g (1 + b g), clipped at col_clip, while rsel, csen and bias_en are high | sf_gain_*, sf_k2_*, col0_*, col_clip_* |
| tracking | hs (hr) approaches col with tau_track while shs (shr) is high | tau_track_*_ns |
| hold | at shs (shr) fall the hold node steps by (1 - alpha) x ped0 | alpha_*, ped0_s_*_mv, ped0_r_*_mv |
| outbuf | out = out0 + ob_gain (h - col0) (+ off_s on S), approached with tau_ob while tracking and tau_ob / (1 - alpha) after the hold | ob_gain_*, out0_*, off_s_*_mv, tau_ob_*_ns |
| mismatch (SEED > 0) | S - R offset drawn from N(0, sigma) per mode | offset_sigma_*_mv |

`*` is `fast` or `slow`: the follower, bus, hold and output figures depend on the bias that the mode
sets; the pixel's front end does not. alpha, the share of a hold node's charge on the output
follower's gate, enters only the read tau and the hold pedestal: the followers track while their
switch is on, so it takes no part in the gain. The model steps its state every 50 ps.

## Parameter files

`model/params/{tt,ss_cold,ff_hot}.params` hold one `name value` a line, with `#` comments that say
which bench and run wrote them. The model bench writes a fresh file at each corner into its run
folder (`model_<corner>.params`); you copy the three into the project with

    make model-params RUN=build/signoff/column

The S - R offset sigma per corner comes from the offset bench (30 seeds on the extracted core) and
stands in `model/offset_sigma.txt`.

## The model bench

`signoff sim signoff/column.toml model --corner tt` runs benches/model/model_bench.py at one corner:

1. a transistor read (benches/model/read.sp): the core extracted, the rest of the column, the
   sequencer's recorded edges (build/timing/model.sp) through the kit's buffers and the level
   shifters, 1 pF on each output, eleven reads a mode after the warm-up frame:
   0, 0, 2000, 0 (with 10 fC injected into hs after its hold), 1000, then the compared pattern
   1500, 500, 2000, 250, 0, then 30000 e- (over-range);
2. the fit (benches/model/fit.py) from pixel 0's and the hold stage's nodes at the sequencer's
   instants: block gains from the 2000 and 1000 e- reads against the 0 e- read, the cs share left
   at the clamp from what g_sf loses between the clamp and R, the tracking tau from hs at two
   instants, alpha and the read tau from the injection, the clip levels from the over-range read;
3. the model, with the fitted file, on the same reads and then on 0..2000 e- in 100 e- steps.

It prints `cvf_error_pct` (the worse mode's |model - transistor| / transistor CVF over the
compared pattern, limit 5 %), the model's own `model_cvf_fast_uvpe`, `model_cvf_slow_uvpe`
(floor 30 uV/e-, the plan's) and `model_inl_pct` (limit 2 % FS, the specification's), and the fit's
cross-checks (`fit_*`). One corner takes about 2 minutes on one core.

## Long records

    make records [PARAMS=model/params/tt.params]

runs the transfer curve 0..3000 e- in 20 e- steps and 1000 offset draws in both modes on the model,
and writes doc/model_transfer.png, doc/model_offset.png and doc/model_records.md (about 2 minutes).
Every figure there comes from the model.
