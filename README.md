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

Every row of this table comes from the `signoff run` of `.ci/run` in a clean clone with an empty HOME, at commit b49db4c, on an otherwise idle machine. That run took 42 min 4 s on 8 cores and 228.2 CPU-minutes, and `signoff` ended in SIGNOFF OPEN, 40 of 54 items passed, with every failing row listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| PRBS7 errors at the eight 1.25 Gb/s outputs, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 | lane, schematic, codes from the logic on the model |
| Eye height at the summer | at least 50 mV | 91.41 mV | 105.11 mV | 68.80 mV | lane, schematic |
| Eye width at the summer | at least 0.45 UI | 0.850 UI | 0.778 UI | 0.824 UI | lane, schematic |
| Residual at the first tapped position | +-2.5 mV | +1.955 mV | +2.002 mV | +1.902 mV | lane, schematic |
| Residual at the second tapped position | +-2.5 mV | -0.883 mV | -1.313 mV | -0.313 mV | lane, schematic |
| Model eye against the transistor eye, same stretch and instant | at most 20 % | 0.1 % | 1.4 % | 0.2 % | lane, model against schematic |
| Sampling instant against the eye centre | +-0.15 UI | +0.011 UI | +0.035 UI | +0.019 UI | lane, schematic, codes from the model |
| Tap DAC kick latched before the first compared bit (project row) | at least 0 ns | 16.72 ns | 11.87 ns | 20.26 ns | lane, schematic |
| Tap unit current across the compared window against its end-of-run value (project row) | +-1 % | 0.26 % | 0.75 % | -0.25 % | lane, schematic |
| Largest npn13G2 Vce, boost 0 and 7 | at most 1.6 V | 1.468 V | 1.405 V | 1.565 V | op, schematic |
| Largest voltage across an sg13_lv device, boost 0 and 7 | at most 1.32 V | 1.202 V | 1.142 V | 1.261 V | op, schematic |
| CTLE boost at 5 GHz, both stages into the summer, code 7 | at least 16 dB | 21.48 dB | 20.03 dB | 22.07 dB | ctle, schematic |
| Return loss, 10 MHz to 5 GHz | at least 10 dB | 13.04 dB | 11.09 dB | 11.40 dB | rl, schematic |
| Tap DAC full scale | at least 23 mV | 30.06 mV | 30.20 mV | 29.60 mV | tapdac, schematic |
| Tap DAC largest step | at most 1.5 mV | 0.98 mV | 0.98 mV | 0.96 mV | tapdac, schematic |
| Tap DAC kick current once latched (project row) | at most 0.1 uA | 4.1e-5 uA | 1.7e-4 uA | 2.3e-5 uA | tapdac, schematic |
| Threshold DAC full scale | at least 155 mV | 185.7 mV | 194.3 mV | 173.2 mV | thdac, schematic |
| Threshold DAC largest step | at most 10 mV | 6.15 mV | 6.38 mV | 5.75 mV | thdac, schematic |
| Interpolator largest step, data / edge | at most 6.25 ps | 3.49 / 3.51 ps | 3.30 / 3.32 ps | 3.77 / 3.74 ps | interp, schematic |
| Tap settled at the sampling edge, k = 2..5, both parities | at least 90 % | 96.9 % | 97.5 % | 97.4 % | taps, schematic |
| Errors in 2,000,000 bits under the rail step, temperature ramp and +-200 ppm, data latches at 0, +-6.98 mV and opposite signs | 0 | 0 in 2,000,000 | 0 in 2,000,000 | 0 in 2,000,000 | model bench, parameters from block runs at the corner and at the far ends of temperature and supply |
| Jitter tolerance, 0.3 UIpp at 4 MHz, log10 of the estimated BER, worst over the codes that pass the boost choice and the data latch offsets (stretch row) | at most -12 | -2.47, missed | -1.82, missed | -2.19, missed | model bench, an estimate with 1 ps rms RJ, 2 mV rms noise and the loop's lag, the deserialiser's 2 words in it |
| Bias settling, outputs without decoupling (project row) | at most 8 ns | 5.93 ns | 7.64 ns | 6.07 ns | bias, schematic |
| Largest voltage in the bias block at power-up (project row) | at most 1.32 V | 1.226 V | 1.166 V | 1.282 V | bias, schematic |
| Logic bench failures, cases | 0, at least 7 | 0 of 89 | | | logic, model on nominal and ss_hot parameters, the deserialiser's 2 words in the loop |
| Logic bench start and latch offset cases failed, with the deserialiser's latency in words (project rows) | 0, 0, at least 2 | 0 of 48, 0 of 18, 2 | | | logic, model |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Sampler offset, 3 sigma over 30 samples | +-10 mV | 6.98 mV | | | sampler, schematic |
| Error sampler offset, 3 sigma over 30 samples (project row, unmet) | +-38 mV | -41.65 / +33.83 mV | | | sampler_th, schematic |

The compared window of the PRBS run starts at bit 200, about 29 ns, where both tap DACs' start-up kicks have latched and a tap unit carries its end-of-run current within 1 %. The run launches 366 bits and compares 136. The model carries an untrimmed offset for each latch. The logic bench trains with each latch group at 3 sigma, and the model bench judges its stress run and jitter estimate with the data latches at 0, +-6.98 mV and opposite signs. The model holds every word back the 2 words that the deserialiser and gearbox are taken to add, so training, the stress run and the jitter estimate carry them. The jitter figure, a stretch row that gates nothing, is set by boost 6 at tt and ss_hot and boost 5 at ff_cold with the data latches at +6.98 mV, and misses at every corner with that latency (jtol_stretch in `signoff/pending`). The error sampler's offset misses its allowance on the negative side, and the threshold DAC's reach is short at boost 7 at tt and ss_hot (below), so both stand in `signoff/pending` with the rows and parts not built yet.

### Training and boost choice

The lane bench first runs the block decks at its corner (the front end's AC and step, the pad pulse, the phase table on the bias block, the tap and threshold DACs, the sampler and the taps deck) and writes the model's parameters. The real logic then trains on the model at every boost code, with the far end at the lane's own phase. The boost choice takes the largest trained eye among the codes that trained with both taps inside the DAC, whose model, codes frozen, leaves at most 1.5 mV at each tapped position in a fit over four PRBS7 periods, and whose trained eye reaches the eye-height row's 50 mV. The mean codes and weights of the last 256 words of training go into the transistor lane. The model's trained eye at each code, from the lane benches of the CI run of b49db4c:

| Boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| tt | status 1 | 24.8 (eye) | 48.2 (eye) | 56.8 | 68.7 | 74.6 | 84.8 | 90.8 (residual) | 6 |
| ss_hot | status 1 | 25.8 (eye) | 44.9 (eye) | 63.7 | 72.9 | 81.8 | 92.8 | 100.7 | 7 |
| ff_cold | status 1 | 22.2 (eye) | 43.3 (eye) | 47.6 (eye) | 54.0 | 57.8 | 63.2 | 66.9 (residual) | 6 |

A code marked (eye) trained to an eye below 50 mV, and one marked (residual) left more than 1.5 mV at a tapped position in the frozen model (+1.67 mV at tt and +1.56 mV at ff_cold), and the choice passes over both. Boost 0 ends in status 1, no signal. No code ends in status 4, and `make logic-all` at boost 7 on the ss_hot parameters, with the deserialiser's 2 words, trains from every one of the 64 start phases at 0 and +-200 ppm with the data latches at 0, +-6.98 mV and opposite signs (`doc/model.md`). At tt the choice between boosts 6 and 7 follows the start phase through the rounding of tap A's weight (boost_choice_start_phase in `signoff/pending`). The model bench, on its own parameter file, chose boost 7, 6 and 7. Lane figures without a row, from the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Taps from the model (position, code), threshold code | k = 2 at +17, k = 3 at +3, 8 | k = 2 at +23, k = 3 at +6, 11 | k = 2 at +12, k = 4 at -3, 7 |
| Residual at the first tapped position: the model's, the lane's h less the model's, the tap current's drift | +0.365, +1.598, -0.008 mV | +0.771, +1.279, -0.048 mV | +0.593, +1.308, +0.002 mV |
| Residual at the second tapped position, the same terms | -0.509, -0.373, -0.002 mV | -0.386, -0.920, -0.008 mV | +0.093, -0.405, -0.000 mV |
| Change of the tapped residuals between the halves of the window | +0.249, +0.208 mV | +0.459, +0.139 mV | +0.165, +0.101 mV |
| Kick latched, first compared bit | 12.24 ns, 28.95 ns | 17.09 ns, 28.97 ns | 8.68 ns, 28.94 ns |
| Threshold DAC's reach with the error sampler's 38 mV allowance, at boost 7 and at the chosen code | -3.66, +18.64 mV (boost 6) | -1.81 mV (boost 7) | +11.41, +28.80 mV (boost 6) |
| Model eye / transistor eye at the sampling instant | 84.74 / 84.63 mV | 99.17 / 97.76 mV | 63.68 / 63.78 mV |
| h1 at the summer, PRBS fit | -19.36 mV | -16.24 mV | -24.59 mV |
| V_DC at the pad / at the summer | 170.1 / 41.7 mV | 205.2 / 35.7 mV | 142.2 / 39.0 mV |
| Narrowest demux retiming window, the error stream's included | 86.3 ps | 91.1 ps | 94.5 ps |
| Lane power from both rails, without the edge and error demuxes and the CMOS side | 229.1 mW | 202.1 mW | 254.2 mW |

The three terms of each residual add up to it. The lane's h less the model's is the largest at every corner, which is the front end's compression (front_end_linearity in `signoff/pending`).

### Run time

In the CI run of b49db4c the PRBS run took 736.6, 673.0 and 967.4 CPU-seconds at tt, ss_hot and ff_cold, or 2.01, 1.84 and 2.64 CPU-seconds a bit launched (366 bits), against about 1 aimed at, each at the 4 ps step limit with no second run. The lane benches took 22.8, 22.1 and 23.2 minutes and the model benches 15.1, 11.3 and 9.9 minutes (from the times of each run folder's first and last files), against limits of 60 and 40. The whole CI run took 42 min 4 s against the 30 aimed at (ci_time in `signoff/pending`). Every bench runs its own block decks in its own run folder, and no bench takes another's results.

The eyes at tt and ss_hot are in `doc/eye_tt.png` and `doc/eye_ss_hot.png` (schematic) and the model bench's bathtub estimate at tt, at its worst judged case (boost 6, data latches at +6.98 mV), in `doc/bathtub_tt.png` (model), all from the CI run of b49db4c. The training trace in `doc/training_tt.png` (model) was made from the tt parameter file that the lane bench wrote in that run, at its chosen boost 6 and its start phase, with `python3 -m lestap.model trace PARAMS --boost 6 --start -28.8 --plot doc/training_tt.png`.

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
| `make logic-all` | the logic bench's cases from all 64 start phases at each offset; with `PARAMETERS=FILE BOOSTS="6 7" OFFSETS="0 6.98 -6.98" PPMS="0 200 -200"`, every start phase at those codes on a corner's parameter file with the data latches offset, at each far-end offset (`DESER_WORDS=N` for another deserialiser latency than the model's 2 words; recorded in `doc/model.md`) |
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
