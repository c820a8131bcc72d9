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

The table gives every row of the specification that has a bench today. "Schematic" means transistor netlists with estimated wire loads, simulated in ngspice; no figure comes from the model or an extracted layout yet. Block figures come from the block's own bench, named in the run column, run through `signoff sim` or `signoff run` unless marked otherwise.

| Row | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane | 0 | not run | not run | not run | lane; the whole lane has no DC operating point in ngspice yet, see the lane closure note |
| PRBS7 errors, behavioural stand-ins | 0 | 0 of 152 bits | | | `make lane-dev`, development only |
| Return loss, 10 MHz to 5 GHz | at least 10 dB | 13.06 dB | 11.09 dB | 11.41 dB | rl, schematic |
| Sampler offset, mean +- 3 sigma, 30 samples | +-10 mV | 6.98 mV | | | sampler, schematic |
| Tap DAC full scale | at least 23 mV | 27.01 mV | 27.14 mV | 26.62 mV | tapdac, schematic |
| Tap DAC largest step | at most 1.5 mV | 0.88 mV | 0.88 mV | 0.87 mV | tapdac, schematic |
| Threshold DAC full scale | at least 155 mV | 185.9 mV | 194.5 mV | 173.4 mV | thdac, schematic |
| Threshold DAC largest step | at most 10 mV | 6.02 mV | 6.37 mV | 5.60 mV | thdac, schematic |
| Interpolator largest step, data / edge | at most 6.25 ps | 3.61 / 3.61 ps | 3.40 / 3.41 ps | 3.96 / 4.02 ps | interp, schematic |
| Interpolator reversals | 0 | 0 | 0 | 0 | interp, schematic |
| Tap settling at the sampling edge | at least 90 % | not measured | not measured | not measured | taps; the bench's transient stops in a tap mux tail |

The ss_hot and ff_cold figures of rl, tapdac, thdac and interp were first taken by running the same decks by hand with the corner's model header; `signoff run` repeats them at every corner.

Only a run of the sign-off tool that ends in `SIGNOFF PASS` is signed off. Until then the open rows are listed, with their reasons, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine and then the work:

```
make lane     # the whole transistor lane at tt: prints its figures and writes doc/eye_tt.png
make test     # the measurement code's tests and the channel check
```

Today `make lane` stops at its first transistor run, because the whole lane has no DC operating point in ngspice yet. The lane closure note in `doc/` records what was tried. `make lane-dev` runs the same bench with behavioural stand-ins.

`make lane CORNER=ss_hot` runs another corner. `make signoff` runs the whole sign-off, which is what CI does.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/lestap.toml` judges every row of the specification; only `SIGNOFF PASS` is signed off |
| ngspice 45 | every transistor bench, with the IHP SG13G2 models under `$PDK_ROOT` |
| Python 3 with numpy, matplotlib and pytest | the lane bench, the channel generator and the tests |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits on the kit's devices; `lane.sp` instantiates them |
| `channel/` | the RLGC channel generator and the `channel.sp` it writes |
| `benches/` | plain ngspice decks for the block benches |
| `lestap/` | the lane and operating-point benches and their measurement code |
| `dev/` | behavioural stand-ins for development runs of the lane (`make lane-dev`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | tests of the measurement code and the channel |
