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

The lane and model rows of this table come from the `signoff run` of `.ci/run` in a clean clone with an empty HOME, at commit 7bae8d6. That run took 26 min 12 s on 8 cores and 138.6 CPU-minutes, and `signoff` ended in SIGNOFF OPEN, with every failing row listed in `signoff/pending`. The block rows (op, ctle, rl, the DACs, interp, taps, bias, logic and sampler) come from the CI run of d3af916, whose blocks are the same. In the run of 7bae8d6 those benches met the same rows.

| Row | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| PRBS7 errors at the eight 1.25 Gb/s outputs, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 | lane, schematic, codes from the logic on the model |
| Eye height at the summer | at least 50 mV | 181.1 mV | 182.6 mV | 136.0 mV | lane, schematic |
| Eye width at the summer | at least 0.45 UI | 0.821 UI | 0.771 UI | 0.877 UI | lane, schematic |
| Residual at the first tapped position | +-2.5 mV | -1.18 mV | **-4.40 mV** | -0.34 mV | lane, schematic |
| Residual at the second tapped position | +-2.5 mV | -2.18 mV | **-3.22 mV** | +0.43 mV | lane, schematic |
| Model eye against the transistor eye, same stretch and instant | at most 20 % | 12.6 % | 8.2 % | 5.2 % | lane, model against schematic |
| Sampling instant against the eye centre | +-0.15 UI | +0.012 UI | +0.014 UI | +0.015 UI | lane, schematic, codes from the model |
| Largest npn13G2 Vce, boost 0 and 7 | at most 1.6 V | 1.468 V | 1.405 V | 1.568 V | op, schematic |
| Largest voltage across an sg13_lv device, boost 0 and 7 | at most 1.32 V | 1.202 V | 1.144 V | 1.261 V | op, schematic |
| CTLE boost at 5 GHz, both stages into the summer, code 7 | at least 16 dB | 21.49 dB | 20.05 dB | 22.08 dB | ctle, schematic |
| Return loss, 10 MHz to 5 GHz | at least 10 dB | 13.04 dB | 11.09 dB | 11.40 dB | rl, schematic |
| Tap DAC full scale | at least 23 mV | 30.06 mV | 30.20 mV | 29.60 mV | tapdac, schematic |
| Tap DAC largest step | at most 1.5 mV | 0.98 mV | 0.98 mV | 0.96 mV | tapdac, schematic |
| Threshold DAC full scale | at least 155 mV | 185.7 mV | 194.3 mV | 173.2 mV | thdac, schematic |
| Threshold DAC largest step | at most 10 mV | 6.15 mV | 6.38 mV | 5.75 mV | thdac, schematic |
| Interpolator largest step, data / edge | at most 6.25 ps | 3.49 / 3.50 ps | 3.30 / 3.31 ps | 3.77 / 3.74 ps | interp, schematic |
| Tap settled at the sampling edge, k = 2..5, both parities | at least 90 % | 97.1 % | 97.4 % | 97.2 % | taps, schematic |
| Errors in 2,000,000 bits under the rail step, temperature ramp and +-200 ppm | 0 | 0 in 2,000,000 | 0 in 2,000,000 | 0 in 2,000,000 | model bench, parameters from block runs at the corner and at the far ends of temperature and supply (there at the trained boost code) |
| Jitter tolerance, 0.3 UIpp at 4 MHz, log10 of the estimated BER, worst over the codes that pass the boost choice (stretch row) | at most -12 | -35.96 | -38.40 | -21.47 | model bench, an estimate with 1 ps rms RJ, 2 mV rms noise and the loop's lag |
| Bias settling, outputs without decoupling (project row) | at most 8 ns | 5.92 ns | 7.63 ns | 6.07 ns | bias, schematic |
| Largest voltage in the bias block at power-up (project row) | at most 1.32 V | 1.226 V | 1.166 V | 1.282 V | bias, schematic |
| Logic bench failures, cases | 0, at least 7 | 0 of 45 | | | logic, model on nominal parameters |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Sampler offset, 3 sigma over 30 samples | +-10 mV | 6.98 mV | | | sampler, schematic |

The residuals miss at ss_hot, where the tap DACs' reference line in the summer is still charging across the compared window and the second CTLE stage compresses the post-cursors at the full launch. In a separate run, a 9.5 dB cut ahead of the second stage together with a start-up kick on the reference met both residual rows at every corner. With those two changes, though, the model bench's front-end AC lost its operating point at two far ends, so they are out again (failures note, Summer and Lane). The chosen codes in this run are boost 4, 4 and 3 in the lane bench and 3, 5 and 4 in the model bench at tt, ss_hot and ff_cold. The model bench judges its stress run and jitter estimate at every code that passes the boost choice and prints the worst. The open rows stand in `signoff/pending` with the rows and parts not built yet.

### Training and boost choice

The lane bench first runs the block decks at its corner (the front end's AC and step, the pad pulse, the phase table on the bias block, the tap and threshold DACs, the sampler and the taps deck) and writes the model's parameters. The real logic then trains on the model at every boost code, with the far end at the lane's own phase. The boost choice takes the largest trained eye among the codes that trained with both taps inside the DAC and whose model, codes frozen, leaves at most 1.5 mV at each tapped position in a fit over four PRBS7 periods. From boost 5 up the taps, which the LMS trains on the '111' pattern alone, leave 3 to 4 mV in a fit over every pattern, so those codes are passed over. The mean codes and weights of the last 256 words of training go into the transistor lane. The model's eye (mV) or the training status at each code, from the lane benches of the CI run of d3af916 (in the run of 7bae8d6 the lane chose boost 4, 4 and 3):

| Boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| tt | status 2 | 76.2 | 142.7 | 164.4 | 189.2 (+1.52 mV) | 200.6 (+3.97 mV) | status 7 | status 7 | 3 |
| ss_hot | status 2 | 79.1 | 134.0 | 180.3 | 196.2 | 207.7 (+1.56 mV) | 210.5 (+3.24 mV) | status 5 | 4 |
| ff_cold | status 2 | 68.5 | 127.4 | 139.0 | 154.6 | 163.6 (+3.46 mV) | status 7 | status 7 | 4 |

A residual in parentheses is the one beyond 1.5 mV that the choice passed over. No code ends in status 4. Lane figures without a row, from the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Taps from the model (position, code), threshold code | k = 2 at +11, k = 4 at -2, 16 | k = 2 at +17, k = 3 at +5, 20 | k = 2 at +14, k = 4 at -5, 16 |
| h1 at the summer, PRBS fit | -7.9 mV | -1.3 mV | -23.9 mV |
| Change of the tapped residuals between the halves of the window | +2.91, -0.75 mV | +6.42, +1.30 mV | +2.14, -1.49 mV |
| Model eye / transistor eye at the sampling instant | 162.9 / 150.9 mV | 195.6 / 181.5 mV | 152.2 / 140.9 mV |
| V_DC at the pad / at the summer | 170.1 / 94.6 mV | 205.2 / 100.1 mV | 142.2 / 87.2 mV |
| Narrowest demux retiming window, the error stream's included | 93.2 ps | 90.4 ps | 94.8 ps |
| Lane power from both rails, without the edge and error demuxes and the CMOS side | 228.3 mW | 200.9 mW | 254.0 mW |

### Run time

In the CI run of 7bae8d6 the PRBS run took 385, 346 and 490 CPU-seconds at tt, ss_hot and ff_cold, or 2.0, 1.8 and 2.6 CPU-seconds a bit launched (190 bits), against about 1 aimed at. The whole run took 138.6 CPU-minutes against the 300 aimed at, and 26 min 12 s. Every bench runs its own block decks in its own run folder, and no bench takes another's results. Where the time went before and what changed is in the failures note (Lane).

The eyes at tt and ss_hot are in `doc/eye_tt.png` and `doc/eye_ss_hot.png` (schematic) and the model bench's bathtub estimate at tt in `doc/bathtub_tt.png` (model), all from the CI run of d3af916. The training trace in `doc/training_tt.png` (model) was made from the tt parameter file that the lane bench wrote in that run, at its chosen boost 3 and its start phase, with `python3 -m lestap.model trace PARAMS --boost 3 --start -28.8 --plot doc/training_tt.png`.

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
| `make logic-all` | the logic bench's cases from all 64 start phases at each offset (recorded in `doc/model.md`) |
| `make model-stress PARAMETERS=FILE` | the 2,000,000-bit stress run on a parameter file |
| `make model-boost PARAMETERS=FILE` | the trained eye at every boost code |
| `make model-trace PARAMETERS=FILE BOOST=N` | the training trace and its plot |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (`doc/crossed_corners.md`) |
| `make linearity` | the front end's linearity at the lane bench's trained codes, four PRBS runs a corner, outside CI (`CORNERS=tt`, `JOBS=2`) |

`make linearity` measures how much the front end compresses the post-cursors that the taps cancel. At each corner it takes the bits, codes, data instant and integration of the lane bench's PRBS run, and runs the lane bench first where that run folder is missing. With both tap DACs at code 0 it fits h_k at that one instant over the PRBS for launches of 400, 200 and 100 mVppd. We fit h_k(A) = c + sA + qA^3 through the three launches, so that what does not scale with the launch (kickback, tap DAC feedthrough, integration error) stays in c. The figure is the largest |qA^3| at 400 mVppd for k = 2 to 5, against a target of at most 1 mV at the chosen boost code. A fourth run at full launch with a 2 ps step limit instead of 4 ps gives the floor. The fit weighs the three launches by +1.52, -4.57 and +3.05, so the target also prints how far that floor, if every run carried it, could move the figure. Beside the figure it prints h_k on the LMS update pattern ('111') against h_k over every pattern, and the lane's h_k against the model's at both tapped positions. Each corner's table is written to `build/linearity/CORNER/report.txt`. The target fails when a run fails or an input is missing, and prints a missed figure without failing.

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
