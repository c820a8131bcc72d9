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

RESULTS_TABLE

Only a run of the sign-off tool that ends in `SIGNOFF PASS` is signed off. Until then the open rows are listed, with their reasons, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine and then the work:

```
make lane     # the whole transistor lane at tt: prints its figures and writes doc/eye_tt.png
make test     # the measurement code's tests and the channel check
```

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
