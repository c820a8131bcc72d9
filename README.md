# LESTAP

LESTAP is a 10 GBd NRZ receiver slice in IHP SG13G2, the host-facing input of an optical module's retimer. The data path is npn13G2 CML on a 2.5 V rail. Bias, code DACs and the CMOS side are sg13_lv on 1.2 V. Reflections from the connector and the pad are cancelled by two floating DFE taps, placed and adapted the way the echo canceller of a copper Ethernet transceiver places and adapts its taps.

```
 bench TX ── channel ── pad ─ rx_term ─ ctle_stage ─ ctle_stage ─┬─ summer (+2 tap_dac) ─┬─ sampler even ─┬─ cml_demux14 ─ 4 x 1.25 Gb/s
 PRBS7, 400 mVppd   RLGC ladder,                                  │  sump/sumn  ▲          ├─ sampler odd  ─┼─ cml_demux14 ─ 4 x 1.25 Gb/s
 30 ps, 100 ohm     14 dB @ 5 GHz                                 │             │          ├─ sampler edge x2 ── cml_demux12 (load)
                                                                  │   tap_mux A/B ◄─ dfe_chain ◄─┘ (E0..E3, O0..O3)
                                                                  │             └─ sampler_th (error, threshold DAC) ── cml_demux12 (load)
 bench I/Q 5 GHz ── clk_rx ─┬─ phase_interp data ─ clk_buf ─ CKD ─ samplers, tap_mux, dfe_chain, cml_div2 ─ cml_div2
                            └─ phase_interp edge ─ clk_buf ─ CKE ─ edge samplers
 bench iref ── bias ── every tail
```

## Results

"Schematic" means transistor netlists with estimated wire loads, simulated in ngspice, and "model" the real-number model with the logic inside it. No figure comes from an extracted layout yet.

Every row of this table comes from the `signoff run` of `.ci/run` in a clean clone with an empty HOME, at commit c4dd9df. That run took 31 min 37 s on 8 cores and 167.2 CPU-minutes, and `signoff` ended in SIGNOFF OPEN, 34 of 47 items passed, with every failing row listed in `signoff/pending`. The CI run of ef1ea49, whose circuits, benches and model are the same, gave every figure of the table to the last digit in 27 min 42 s and 147.0 CPU-minutes. The CI run of 9d5ff4c, after a clean-up that left the benches' behaviour as it was, gave them again in 30 min 15 s and 159.8 CPU-minutes.

| Row | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| PRBS7 errors at the eight 1.25 Gb/s outputs, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 | lane, schematic, codes from the logic on the model |
| Eye height at the summer | at least 50 mV | 90.70 mV | 104.23 mV | 71.29 mV | lane, schematic |
| Eye width at the summer | at least 0.45 UI | 0.846 UI | 0.774 UI | 0.797 UI | lane, schematic |
| Residual at the first tapped position | +-2.5 mV | +2.084 mV | +1.810 mV | +2.020 mV | lane, schematic |
| Residual at the second tapped position | +-2.5 mV | -0.609 mV | -1.418 mV | -0.736 mV | lane, schematic |
| Model eye against the transistor eye, same stretch and instant | at most 20 % | 2.4 % | 2.4 % | 1.6 % | lane, model against schematic |
| Sampling instant against the eye centre | +-0.15 UI | +0.041 UI | +0.036 UI | +0.040 UI | lane, schematic, codes from the model |
| Largest npn13G2 Vce, boost 0 and 7 | at most 1.6 V | 1.468 V | 1.405 V | 1.565 V | op, schematic |
| Largest voltage across an sg13_lv device, boost 0 and 7 | at most 1.32 V | 1.202 V | 1.142 V | 1.261 V | op, schematic |
| CTLE boost at 5 GHz, both stages into the summer, code 7 | at least 16 dB | 21.48 dB | 20.03 dB | 22.07 dB | ctle, schematic |
| Return loss, 10 MHz to 5 GHz | at least 10 dB | 13.04 dB | 11.09 dB | 11.40 dB | rl, schematic |
| Tap DAC full scale | at least 23 mV | 30.06 mV | 30.20 mV | 29.60 mV | tapdac, schematic |
| Tap DAC largest step | at most 1.5 mV | 0.98 mV | 0.98 mV | 0.96 mV | tapdac, schematic |
| Threshold DAC full scale | at least 155 mV | 185.7 mV | 194.3 mV | 173.2 mV | thdac, schematic |
| Threshold DAC largest step | at most 10 mV | 6.15 mV | 6.38 mV | 5.75 mV | thdac, schematic |
| Interpolator largest step, data / edge | at most 6.25 ps | 3.49 / 3.51 ps | 3.30 / 3.32 ps | 3.77 / 3.74 ps | interp, schematic |
| Tap settled at the sampling edge, k = 2..5, both parities | at least 90 % | 96.9 % | 97.5 % | 97.4 % | taps, schematic |
| Errors in 2,000,000 bits under the rail step, temperature ramp and +-200 ppm | 0 | 0 in 2,000,000 | 0 in 2,000,000 | 0 in 2,000,000 | model bench, parameters from block runs at the corner and at the far ends of temperature and supply (there at the trained boost code) |
| Jitter tolerance, 0.3 UIpp at 4 MHz, log10 of the estimated BER, worst over the codes that pass the boost choice (stretch row) | at most -12 | -34.15 | -28.17 | -26.26 | model bench, an estimate with 1 ps rms RJ, 2 mV rms noise and the loop's lag |
| Bias settling, outputs without decoupling (project row) | at most 8 ns | 5.93 ns | 7.64 ns | 6.07 ns | bias, schematic |
| Largest voltage in the bias block at power-up (project row) | at most 1.32 V | 1.226 V | 1.166 V | 1.282 V | bias, schematic |
| Logic bench failures, cases | 0, at least 7 | 0 of 46 | | | logic, model on nominal parameters |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Sampler offset, 3 sigma over 30 samples | +-10 mV | 6.98 mV | | | sampler, schematic |

The first CTLE stage runs on a split load with 9.5 dB less gain than the second, and each tap DAC starts its reference line with a kick, so the residuals are read on taps that are within a few percent of their current. The chosen codes in this run are boost 6, 7 and 7 in the lane bench and 7, 7 and 7 in the model bench at tt, ss_hot and ff_cold. The model bench judges its stress run and jitter estimate at every code that passes the boost choice (3 to 7, 3 to 7 and 4 to 7) and prints the worst. At the first compared bit a tap unit's current stands -1.95, +0.36 and -0.30 % from its end-of-run value, across the window it departs from it by up to -3.88, -2.95 and -0.38 %, and the residual at the second tapped position moves by -0.37, -0.78 and +0.05 mV, so the reference's start is still open at tt and ss_hot. The open rows and known limits stand in `signoff/pending` with the rows and parts not built yet.

### Training and boost choice

The lane bench first runs the block decks at its corner (the front end's AC and step, the pad pulse, the phase table on the bias block, the tap and threshold DACs, the sampler and the taps deck) and writes the model's parameters. The real logic then trains on the model at every boost code, with the far end at the lane's own phase. The boost choice takes the largest trained eye among the codes that trained with both taps inside the DAC, whose model, codes frozen, leaves at most 1.5 mV at each tapped position in a fit over four PRBS7 periods, and whose trained eye reaches the eye-height row's 50 mV. The mean codes and weights of the last 256 words of training go into the transistor lane. The model's eye (mV) or the training status at each code, from the lane benches of the CI run of c4dd9df (the same in that of ef1ea49):

| Boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| tt | status 3 | 24.6 (eye) | 48.4 (eye) | 56.8 | 67.8 | 74.0 | 83.9 | 89.8 (+1.67 mV) | 6 |
| ss_hot | status 2 | 24.0 (eye) | 44.8 (eye) | 63.8 | 73.1 | 81.6 | 92.8 | 99.8 | 7 |
| ff_cold | status 3 | 22.7 (eye) | 41.5 (eye) | 47.7 (eye) | 54.7 | 57.9 | 63.0 | 65.5 | 7 |

A code marked (eye) trained to an eye below 50 mV, and a residual in parentheses is the one beyond 1.5 mV; the choice passes over both. No code ends in status 4. The model bench, on its own parameter file, chose boost 7 at every corner. Lane figures without a row, from the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Taps from the model (position, code), threshold code | k = 2 at +17, k = 3 at +3, 8 | k = 2 at +23, k = 3 at +6, 11 | k = 2 at +14, k = 4 at -4, 7 |
| h1 at the summer, PRBS fit | -20.76 mV | -16.44 mV | -34.23 mV |
| Change of the tapped residuals between the halves of the window | +0.24, -0.37 mV | -0.01, -0.78 mV | +0.01, +0.05 mV |
| Tap unit current at the first compared bit against its end-of-run value | -1.95 % | +0.36 % | -0.30 % |
| Its largest departure across the compared window | -3.88 % | -2.95 % | -0.38 % |
| Model eye / transistor eye at the sampling instant | 82.90 / 80.98 mV | 99.17 / 96.81 mV | 65.37 / 66.44 mV |
| V_DC at the pad / at the summer | 170.1 / 41.6 mV | 205.2 / 35.7 mV | 142.2 / 40.1 mV |
| Narrowest demux retiming window, the error stream's included | 93.0 ps | 91.1 ps | 94.5 ps |
| Lane power from both rails, without the edge and error demuxes and the CMOS side | 229.1 mW | 202.1 mW | 254.2 mW |

### Run time

In the CI run of c4dd9df the PRBS run took 455.8, 408.7 and 580.5 CPU-seconds at tt, ss_hot and ff_cold, or 2.3, 2.1 and 2.9 CPU-seconds a bit launched (198 bits), against about 1 aimed at. The lane benches took 15 to 17 minutes a corner and the model benches 7 to 11 minutes. The whole run took 167.2 CPU-minutes against the 300 aimed at, and 31 min 37 s. The run of ef1ea49 on the same machine, with the same decks, took 379.5, 327.3 and 484.0 CPU-seconds for the PRBS runs, 13 to 14 minutes a lane bench and 147.0 CPU-minutes in all. Every bench runs its own block decks in its own run folder, and no bench takes another's results. Where the time went before and what changed is in the failures note (Lane).

The eyes at tt and ss_hot are in `doc/eye_tt.png` and `doc/eye_ss_hot.png` (schematic) and the model bench's bathtub estimate at tt, at its worst judged code (boost 3), in `doc/bathtub_tt.png` (model), all from the CI run of ef1ea49 (the run of c4dd9df gave the same figures). The training trace in `doc/training_tt.png` (model) was made from the tt parameter file that the lane bench wrote in that run, at its chosen boost 6 and its start phase, with `python3 -m lestap.model trace PARAMS --boost 6 --start -28.8 --plot doc/training_tt.png`.

Only a run of the sign-off tool that ends in `SIGNOFF PASS` is signed off. Until then the open rows are listed, with their reasons, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine and then the work:

```
make lane     # the whole transistor lane at tt: prints its figures and writes doc/eye_tt.png
make test     # the measurement code's tests and the channel check
```

Both first install the Debian packages of `tools/packages.txt` that are missing (as root, or through sudo), the same list that CI installs. `make lane` runs the block decks at the corner, trains the logic on the model built from them, and puts the trained codes into the whole transistor lane. The same bench at tt took 33 min 15 s (`signoff sim` of e6ce9da, one ngspice at a time, beside the model bench on an otherwise idle machine). The lane has no DC operating point in ngspice, so the bench powers it up from zero in every run (see the lane closure note in `doc/`). It prints the lane's figures and writes the eye plot, and exits non-zero while row energy is not measured, because its parts are not built yet. `make lane-dev` runs the same bench with behavioural stand-ins.

`make lane CORNER=ss_hot` runs another corner. `make signoff` runs the whole sign-off, which is what CI does. Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the logic bench on the model's nominal parameters, with the Icarus reset test |
| `make logic-all` | the logic bench's cases from all 64 start phases at each offset; with `PARAMETERS=FILE BOOSTS="6 7" OFFSETS="0 6.98 -6.98"`, every start phase at those codes on a corner's parameter file with the data latches offset (recorded in `doc/model.md`) |
| `make model-stress PARAMETERS=FILE` | the 2,000,000-bit stress run on a parameter file |
| `make model-boost PARAMETERS=FILE` | the trained eye at every boost code |
| `make model-trace PARAMETERS=FILE BOOST=N` | the training trace and its plot |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (`doc/crossed_corners.md`) |
| `make linearity` | the front end's linearity with its uncertainty at the lane bench's trained codes, six PRBS runs a corner, outside CI (`CORNERS=tt`, `JOBS=2`, `LANE=FOLDER` for another run's lane folders) |

`make linearity` measures how much the front end compresses the post-cursors that the taps cancel. At each corner it takes the bits, codes, data instant and integration of the lane bench's PRBS run, and runs the lane bench first where that run folder is missing (`LANE=FOLDER` reads another run's lane folders instead). With both tap DACs at code 0 it fits h_k at that one instant over the PRBS for launches of 400, 200 and 100 mVppd. We fit h_k(A) = c + sA + qA^3 through the three launches, so that what does not scale with the launch (kickback, tap DAC feedthrough, integration error) stays in c. The figure is the largest |qA^3| at 400 mVppd for k = 2 to 5, against a target of at most 1 mV at the chosen boost code.

The figure comes with its uncertainty, made of two parts:

- Fit error. The fit weighs the launches by +1.52, -4.57 and +3.05, and every run is sampled at the same instants against the same bits, so the figure is also the fit of the launches' levels combined with those weights. Its fit error is the least-squares standard error of that one fit, with rows a PRBS7 period apart counted once. What the runs share cancels there as it does in the figure, where each run's own error, added as if independent, would not.
- Step-limit part. Each launch runs at a 2 ps step limit for the figure and again at the lane's 4 ps, and the whole change of the figure between the two is added to the fit error, because it is a bias.

A PWL source on a node of its own puts a time point on every sampling instant, so no sample is interpolated between time points. The target reads met only where the figure plus its uncertainty stays within 1 mV at every position, missed where the figure less its uncertainty lies beyond 1 mV at some position, and undecided otherwise. Beside the figure it prints h_k on the LMS update pattern ('111') against h_k over every pattern, and the lane's h_k against the model's at both tapped positions. It also fits h_k at the outputs of both CTLE stages, each at its own eye centre and over the same three launches, and prints the compression at each stage output as a share of its small-signal h_k, so that the stage where it arises can be told. Each corner's table is written to `build/linearity/CORNER/report.txt`. The target fails when a run fails, an input is missing or a sample misses its time point, and prints a missed figure without failing.

On the lane benches of commit 67b9fe8 at tt and ss_hot (`signoff sim`, schematic, with the same codes and lane figures as the CI run of ef1ea49), the figure misses at both corners, and `signoff/pending` lists it (front_end_linearity). The uncertainty is within 0.3 mV at tt but not at ss_hot, where both parts are larger. ff_cold was not run with the uncertainty. Without it, on the lane run of the CI run of ef1ea49, it read 1.900 mV at k = 2 (boost 7). The tt report was made from that target's six runs by the report code of commit 202e224.

| Figure | tt | ss_hot |
|---|---|---|
| Boost code chosen by the lane | 6 | 7 |
| Largest compression, k = 2 to 5 (target at most 1 mV) | 2.113 ± 0.127 mV at k = 2, missed | 2.788 ± 1.144 mV at k = 2, missed |
| Fit error, step-limit part | 0.086, 0.041 mV | 0.501, 0.644 mV |
| h2 short of its small-signal value at the first stage, second stage, summer | 12.4, 7.0, 11.8 % | 18.3, 11.4, 11.9 % |
| h2 on '111' less h2 over every pattern | -0.581 mV | -0.956 mV |
| Lane h / model h at the first tapped position | -14.59 / -15.20 mV | -20.16 / -21.07 mV |
| Six PRBS runs, two at a time | 3,238 CPU-s, 29.5 min | 2,599 CPU-s, 24.5 min |

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/lestap.toml` judges every row of the specification; only `SIGNOFF PASS` is signed off |
| ngspice 45 | every transistor bench, with the IHP SG13G2 models under `$PDK_ROOT` |
| Python 3 with numpy, matplotlib and pytest | the lane, model and logic benches, the channel generator and the tests |
| Verilator 5 and g++ | the real-number model with the logic inside it |
| Icarus Verilog | the logic's reset test |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits on the kit's devices; `lane.sp` instantiates them |
| `channel/` | the RLGC channel generator and the `channel.sp` it writes |
| `benches/` | plain ngspice decks for the block benches |
| `lestap/` | the lane, op, model and logic benches, the model parameters from block runs, the noise and jitter budget, and their measurement code |
| `rtl/` | the word-clock logic, synthesisable SystemVerilog, one module a file |
| `model/` | the real-number model around the logic |
| `verif/` | the Icarus reset test and directed tests of the logic |
| `dev/` | behavioural stand-ins for development runs of the lane (`make lane-dev`) and development decks |
| `tools/` | the package list and the set-up script that `make` and CI share, and the crossed-corner runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | tests of the measurement code and the channel |
