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

### Since commit 31b81d4

Four repairs changed the blocks and the logic after the CI run that made the table further down:
- The training sequencer places the data sample at 16 codes where the '1' window fills its 31-code scan, holds the edge without votes while the sample scans, and ends in status 11 where position 1 lies beyond the threshold DAC. The boost choice passes over a code whose tap sits at full scale.
- The CTLE stage has RL and every RE 1.25 times as large at the same DC gain, so code 7 gives 21.49 / 20.05 / 22.08 dB at tt / ss_hot / ff_cold (ctle bench, schematic, `signoff sim` on d7bc32b) and at least 17.64 dB at every crossed corner.
- The bias block has a start cell on each decoupled output, so the vce row holds at every crossed corner (1.321 V at ss_cold, 1.533 V at ss_cold_high, `make crossed` on 2065154, schematic).
- The thdac bench powers up once from zero and gives a figure at every crossed corner.
- The logic bench has 45 cases, with '1' windows of 1.0 and 1.2 UI at 0 and +-200 ppm among the new ones, and none fails (`signoff sim signoff/lestap.toml logic` on c3fd47b, model on nominal parameters). vdc_180mv now ends in status 11 with both taps zero.

Every block bench meets its rows at all six crossed corners on these blocks (`doc/crossed_corners.md`). In the lane benches of the CI run of commit 115d34b the logic, trained on the model at each corner, left no boost code in status 4:

| Boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| tt, model eye (mV) or status | status 2 | 76.2 | 142.5 | 165.7 | 191.1 | 203.3 | status 7 | status 7 | 5 |
| ss_hot | status 2 | 79.3 | 135.2 | 181.6 | 197.5 | 208.3 | 209.8 | status 5 | 6 |
| ff_cold | status 2 | 68.4 | 128.2 | 140.6 | 156.7 | 166.2 | status 7 | status 7 | 5 |

Against the boost 2, 2 and 3 of the table below, with model eyes of 105.5, 100.4 and 125.5 mV. That CI run then stopped each lane bench at its 60-minute limit in the PRBS run, which takes more than 35 CPU-minutes at these codes, so the lane rows have no transistor figure on the repaired blocks yet. The lane and model benches now have 100 and 80 minutes, and CI gives signoff every core with one ngspice a bench. The op bench of that run gave 1.468 / 1.405 V for Vce and 1.202 / 1.144 V on sg13_lv at tt / ss_hot. The failures note (Lane) and `signoff/pending` give the rest.

To see the lane rows before a whole CI run, the PRBS decks that those lane benches wrote (the trained codes in place) were run again outside signoff, cut at 21 ns, and read by the lane bench's own measurement code (schematic, 88 bits compared, fewer than the 127 that row prbs_bits needs):

| Figure | Limit | tt, boost 5 | ss_hot, boost 6 | ff_cold, boost 5 |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 of 88 | 0 of 88 | 0 of 88 |
| Eye height / width at the summer | at least 50 mV / 0.45 UI | 189.6 mV / 0.775 UI | 224.1 mV / 0.673 UI | 156.8 mV / 0.804 UI |
| Residuals, first and second tapped position | +-2.5 mV | -1.09, -1.69 mV | **-7.31, -4.95 mV** | **+2.82**, -0.86 mV |
| Model eye against the transistor eye | at most 20 % | 17.2 % | 17.2 % | 10.3 % |
| Sampling instant against the eye centre | +-0.15 UI | +0.049 UI | +0.045 UI | +0.047 UI |
| Narrowest demux window, error stream's included | | 93.2 ps | 91.3 ps | 94.4 ps |

The error stream now toggles at every corner, so its retiming window is measured. The residuals miss at ss_hot, where tap A sits at +30 codes, and the first one narrowly at ff_cold; both rows stand in `signoff/pending`.

### Last complete CI run

Every figure in this table comes from the `signoff run` of `.ci/run` in a clean clone, at commit 31b81d4 (38 min 15 s on 8 cores against the 30 minutes aimed at; see the failures note), on the blocks and logic before the repairs above.

| Row | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| PRBS7 errors at the eight 1.25 Gb/s outputs, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 | lane, schematic, codes from the logic on the model |
| Eye height at the summer | at least 50 mV | 98.6 mV | 86.8 mV | 122.8 mV | lane, schematic |
| Eye width at the summer | at least 0.45 UI | 0.891 UI | 0.838 UI | 0.915 UI | lane, schematic |
| Residual at the first tapped position | +-2.5 mV | +0.92 mV | +1.30 mV | +0.27 mV | lane, schematic |
| Residual at the second tapped position | +-2.5 mV | +0.42 mV | +1.25 mV | +0.23 mV | lane, schematic |
| Model eye against the transistor eye, same stretch and instant | at most 20 % | 8.0 % | 16.1 % | 4.7 % | lane, model against schematic |
| Sampling instant against the eye centre | +-0.15 UI | +0.045 UI | +0.062 UI | +0.045 UI | lane, schematic, codes from the model |
| Largest npn13G2 Vce, boost 0 and 7 | at most 1.6 V | 1.546 V | 1.565 V | 1.576 V | op, schematic |
| Largest voltage across an sg13_lv device, boost 0 and 7 | at most 1.32 V | 1.202 V | 1.144 V | 1.261 V | op, schematic |
| CTLE boost at 5 GHz, both stages into the summer, code 7 | at least 16 dB | 17.66 dB | 16.37 dB | 18.11 dB | ctle, schematic |
| Return loss, 10 MHz to 5 GHz | at least 10 dB | 13.02 dB | 11.07 dB | 11.39 dB | rl, schematic |
| Tap DAC full scale | at least 23 mV | 30.06 mV | 30.20 mV | 29.60 mV | tapdac, schematic |
| Tap DAC largest step | at most 1.5 mV | 0.98 mV | 0.98 mV | 0.96 mV | tapdac, schematic |
| Threshold DAC full scale | at least 155 mV | 185.8 mV | 194.4 mV | 173.3 mV | thdac, schematic |
| Threshold DAC largest step | at most 10 mV | 6.02 mV | 6.36 mV | 5.59 mV | thdac, schematic |
| Interpolator largest step, data / edge | at most 6.25 ps | 3.62 / 3.63 ps | 3.44 / 3.44 ps | 4.05 / 4.07 ps | interp, schematic |
| Tap settled at the sampling edge, k = 2..5, both parities | at least 90 % | 97.1 % | 97.4 % | 97.2 % | taps, schematic |
| Errors in 2,000,000 bits under the rail step, temperature ramp and +-200 ppm | 0 | 0 in 2,000,000 | 0 in 2,000,000 | 0 in 2,000,000 | model bench, parameters from block runs at the corner and at the far ends of temperature and supply (there at the trained boost code) |
| Jitter tolerance, 0.3 UIpp at 4 MHz, log10 of the estimated BER (stretch row) | at most -12 | -57.1 | -48.1 | -13.3 | model bench, an estimate with 1 ps rms RJ, 2 mV rms noise and the loop's lag (4 words, 5 at ff_cold) |
| Bias settling, outputs without decoupling (project row) | at most 8 ns | 5.97 ns | 5.95 ns | 5.92 ns | bias, schematic |
| Largest voltage in the bias block at power-up (project row) | at most 1.32 V | 1.221 V | 1.159 V | 1.282 V | bias, schematic |
| Logic bench failures, cases | 0, at least 7 | 1 of 36 | | | logic, model on nominal parameters; the failure is a listed miss |
| Unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| Sampler offset, mean +- 3 sigma, 30 samples | +-10 mV | 0.89 +- 6.09 mV | | | sampler, schematic |

Model agreement meets its row at every corner since the model gained a swing limit fitted to the front-end step and its front-end decks take the bias block's own currents; ss_hot has the least margin (16.1 % against 20 %). At tt the lane ran at boost 2 with a 98.6 mV eye, where the run of 95d8228 had boost 3 and 140.3 mV: from the lane's start phase boost 3 ends training in status 4 (wide window), a limit of the training sequencer that `signoff/pending` lists. The model bench, from start phase 0, trained boost 3 at tt. The jitter tolerance estimate, a stretch row, is met with little margin at ff_cold (-13.3 against -12), where the model bench's loop took 5 words, not 4; in the run of 7006f6e it was -33.1 there.

The lane bench first runs the block decks at its corner (the front end's AC at every boost code and its step, the pad pulse, the phase table on the bias block, the tap and threshold DACs, the sampler and the taps deck) and writes the model's parameters. The real logic then trains on the model at every boost code, with the far end at the lane's own phase, and the code with the largest trained eye wins. Its mean codes and weights over the last 256 words of training go into the transistor lane. Lane figures without a row, from the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Boost code chosen by the model, both stages | 2 | 2 | 3 |
| h1 at the summer, PRBS fit | +7.1 mV | +11.2 mV | -2.7 mV |
| Taps from the model (position, code) | k = 4 at -2, k = 3 at -3 | k = 3 at -4, k = 2 at 0 | k = 4 at -4, k = 2 at +1 |
| Model eye / transistor eye at the sampling instant | 105.7 / 97.8 mV | 99.4 / 85.7 mV | 125.5 / 119.8 mV |
| V_DC at the pad / at the summer | 170.1 / 94.0 mV | 205.1 / 99.2 mV | 142.2 / 85.3 mV |
| Narrowest demux retiming window | 93.6 ps | 84.4 ps | 94.9 ps |
| Lane power from both rails, without the edge and error demuxes and the CMOS side | 226.5 mW | 197.4 mW | 252.8 mW |
| Summer swing limit fitted to the front-end step (model parameter) | 0.231 V | 0.210 V | 0.240 V |

The eyes at tt and ss_hot are in `doc/eye_tt.png` and `doc/eye_ss_hot.png` (schematic) and the model bench's bathtub estimate at tt in `doc/bathtub_tt.png` (model), all from the CI run of 31b81d4. The training trace in `doc/training_tt.png` (model) was made on commit 115d34b from the tt parameter file that the lane bench wrote in the CI run of that commit, at its chosen boost 5 and its start phase, with `python3 -m lestap.model trace PARAMS --boost 5 --start -28.8 --plot doc/training_tt.png`.

Only a run of the sign-off tool that ends in `SIGNOFF PASS` is signed off. Until then the open rows are listed, with their reasons, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine and then the work:

```
make lane     # the whole transistor lane at tt: prints its figures and writes doc/eye_tt.png
make test     # the measurement code's tests and the channel check
```

Both first install the Debian packages of `tools/packages.txt` that are missing (as root, or through sudo), the same list that CI installs. `make lane` runs the block decks at the corner, trains the logic on the model built from them, and puts the trained codes into the whole transistor lane. At commit 31b81d4, in a fresh clone with an empty HOME, it took 22 min 44 s (34 CPU-minutes) on a machine that also ran the crossed-corner benches: the lane has no DC operating point in ngspice, so the bench powers it up from zero in every run (see the lane closure note in `doc/`). It prints the lane's figures and writes the eye plot, and exits non-zero while row energy is not measured, because its parts are not built yet. `make lane-dev` runs the same bench with behavioural stand-ins.

`make lane CORNER=ss_hot` runs another corner. `make signoff` runs the whole sign-off, which is what CI does. Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the logic bench on the model's nominal parameters, with the Icarus reset test |
| `make logic-all` | the logic bench's cases from all 64 start phases at each offset (recorded in `doc/model.md`) |
| `make model-stress PARAMETERS=FILE` | the 2,000,000-bit stress run on a parameter file |
| `make model-boost PARAMETERS=FILE` | the trained eye at every boost code |
| `make model-trace PARAMETERS=FILE BOOST=N` | the training trace and its plot |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI (`doc/crossed_corners.md`) |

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
