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

The table gives every row of the specification that has a bench today. "Schematic" means transistor netlists with estimated wire loads, simulated in ngspice; no figure comes from the model or an extracted layout yet. Each figure names the bench that made it. The lane, op and bias figures come from `signoff sim signoff/lestap.toml BENCH --corner CORNER`, the block figures from the `signoff run` of `.ci/run` in a clean clone; that run gave the same lane and op figures.

| Row | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| PRBS7 errors at the eight 1.25 Gb/s outputs, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 | lane, schematic |
| Eye height at the summer | at least 50 mV | 158.6 mV | 176.3 mV | 135.7 mV | lane, schematic |
| Eye width at the summer | at least 0.45 UI | 0.820 UI | 0.777 UI | 0.846 UI | lane, schematic |
| Residual at the first tapped position | +-2.5 mV | +0.46 mV | -3.99 mV | +1.49 mV | lane, schematic; missed at ss_hot |
| Residual at the second tapped position | +-2.5 mV | +0.71 mV | +0.11 mV | +0.22 mV | lane, schematic |
| Largest npn13G2 Vce | at most 1.6 V | 1.548 V | 1.570 V | 1.575 V | op, schematic |
| Largest voltage across an sg13_lv device | at most 1.32 V | 1.201 V | 1.144 V | 1.261 V | op, schematic |
| Return loss, 10 MHz to 5 GHz | at least 10 dB | 13.04 dB | 11.08 dB | 11.40 dB | rl, schematic |
| Sampler offset, mean +- 3 sigma, 30 samples | +-10 mV | 6.98 mV | | | sampler, schematic |
| Tap DAC full scale | at least 23 mV | 26.90 mV | 27.06 mV | 26.49 mV | tapdac, schematic |
| Tap DAC largest step | at most 1.5 mV | 0.88 mV | 0.88 mV | 0.86 mV | tapdac, schematic |
| Threshold DAC full scale | at least 155 mV | 185.8 mV | 194.4 mV | 173.3 mV | thdac, schematic |
| Threshold DAC largest step | at most 10 mV | 6.02 mV | 6.36 mV | 5.59 mV | thdac, schematic |
| Interpolator largest step, data / edge | at most 6.25 ps | 3.61 / 3.61 ps | 3.41 / 3.41 ps | 3.96 / 4.02 ps | interp, schematic |
| Interpolator reversals | 0 | 0 | 0 | 0 | interp, schematic |
| Tap settling at the sampling edge | at least 90 % | 96.2 % | 97.5 % | not measured | taps; the bench's transient stops in a tap mux tail at ff_cold |
| Bias settling, outputs without decoupling (project row) | at most 8 ns | 5.98 ns | 5.95 ns | 5.92 ns | bias, schematic |
| Largest voltage in the bias block at power-up (project row) | at most 1.32 V | 1.22 V | 1.16 V | 1.28 V | bias, schematic |

The lane's codes are a first cut, found by the lane bench itself from a pulse response, until the logic trains the taps on the model. The lane rows are met on the schematic; the specification asks for them through the extracted summer, which is not drawn yet. Lane figures that are printed but have no row yet, from the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| V_DC at the pad / at the summer | 170.2 / 93.7 mV | 205.2 / 99.1 mV | 142.4 / 85.6 mV |
| Taps chosen (position, code) | k = 2 at +17, k = 4 at -2 | k = 2 at +21, k = 4 at +3 | k = 2 at +8, k = 4 at -5 |
| Sampling instant from the eye centre | 0.090 UI | 0.082 UI | 0.081 UI |
| Narrowest demux retiming window | 93.0 ps | 91.1 ps | 94.3 ps |
| Lane power from both rails, without the edge and error demuxes and the CMOS side | 204.9 mW | 179.4 mW | 227.8 mW |

The eye at tt is in `doc/eye_tt.png`. The boost code is 7 on both CTLE stages at every corner, which leaves h1 near -30 mV at tt; choosing it per corner waits for the model.

Only a run of the sign-off tool that ends in `SIGNOFF PASS` is signed off. Until then the open rows are listed, with their reasons, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine and then the work:

```
make lane     # the whole transistor lane at tt: prints its figures and writes doc/eye_tt.png
make test     # the measurement code's tests and the channel check
```

Both first install the Debian packages of `tools/packages.txt` that are missing (as root, or through sudo), the same list that CI installs. `make lane` runs the block decks at the corner, trains the logic on the model built from them, and puts the trained codes into the whole transistor lane. It takes about 25 to 35 minutes on four cores: the lane has no DC operating point in ngspice, so the bench powers it up from zero in every run (see the lane closure note in `doc/`). It prints the lane's figures and writes the eye plot, and exits non-zero while row energy is not measured, because its parts are not built yet. `make lane-dev` runs the same bench with behavioural stand-ins.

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
