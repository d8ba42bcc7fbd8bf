# Model records

Made by `make records` (scripts/model_records.py) on 2026-12-23, from the real-number model (model/column_model.sv) with `model/params/tt.params`, whose header reads:

> latent-column model parameters, tt (tt, 3.3 V, 27 C)
> written by benches/model/model_bench.py (signoff bench model) from its transistor read (extracted core), 2026-12-23, run folder /tmp/wt-model/tt/spec/model/tt
> offset_sigma_*: the offset bench's sigma of 30 seeds (model/offset_sigma.txt)
> copied into the project by make model-params from /tmp/wt-model/all/spec/model/tt/model_tt.params

Every figure here comes from the model, not from a transistor simulation. The transfer curve runs 0 to 3000 e- in 20 e- steps in each mode (CVF: least-squares slope over 0..2000 e-; INL: worst residual over the fitted full scale). The offset record is 1000 models with fixed seeds 1..1000, each drawing its S - R mismatch offset at the parameter file's sigma (the offset bench's 30 seeds on the extracted core), read at 0 e-.

| figure | fast | slow |
|---|---|---|
| CVF, 0..2000 e- (uV/e-) | 37.05 | 37.85 |
| INL, 0..2000 e- (% FS) | 0.176 | 0.221 |
| signal at 3000 e- (mV) | 111.7 | 114.0 |
| clip level at the outputs, col_clip x ob_gain (mV) | 846 | 914 |
| offset mean, 1000 draws (mV) | -0.053 | -0.250 |
| offset sigma, 1000 draws (mV) | 0.505 | 0.583 |

![model transfer curve](model_transfer.png)
![model offset histogram](model_offset.png)
