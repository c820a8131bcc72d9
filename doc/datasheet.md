# LESTAP datasheet

LESTAP takes a 10 GBd NRZ stream from a lossy host channel and delivers it as eight 1.25 Gb/s CML streams. Two CTLE stages undo most of the channel loss, a summer with two floating DFE taps cancels the reflections of the connector and the pad, and half-rate samplers on interpolated clocks make the decisions. Every figure below names the run that made it and whether it comes from the schematic (transistor netlists with estimated wire loads), the model or an extracted layout. Nothing here is from an extracted layout yet.

## Operating conditions

| Parameter | Value |
|---|---|
| vcc (npn13G2 CML) | 2.5 V +- 5 % |
| vdd (sg13_lv bias, DACs, CMOS) | 1.2 V +- 5 % |
| Temperature | -20 to 110 C |
| Corners signed off | tt (2.5 V, 1.2 V, 27 C), ss_hot (2.375 V, 1.14 V, 110 C, wcs), ff_cold (2.625 V, 1.26 V, -20 C, bcs) |
| Input | 100 ohm differential, DC coupled at 0.62 vcc |
| Clock inputs | I and Q at 5 GHz, CML at collector level |
| Reference | 100 uA into iref |

## Block interfaces

CML signals between blocks sit at collector level, high near vcc and low about 0.3 V below it. Data enters every two-level stage at collector level, and only clock paths take an emitter follower. Every block sinks its bias as a number of 100 uA units from the bias block into its own npn reference diode; the pin voltage is the block's tail bias line.

| Block | Signal ports | Bias units | vcc current at tt |
|---|---|---|---|
| rx_term | padp padn to inp inn | none | 0.20 mA |
| ctle_stage | inp inn to outp outn, boost0..2 | 5 | 4.45 mA |
| summer | inp inn, tapa/tapb data, sign and magnitude, to outp outn | 3 | see below |
| sampler | inp inn, ckp ckn to outp outn | 2 | 3.11 mA |
| sampler_th | as sampler, with thsign th0..4 | 2 | 3.21 mA at code 0 |
| dfe_chain | e0 o0, ckp ckn to e1..e3 o1..o3 | 5 | see below |
| tap_mux | e0..e3 o0..o3, ckp ckn, pos0 pos1 to dp dn | 2 | about 6.2 mA, every cell's tail on (estimated from the tail currents, not measured) |
| clk_rx | I and Q in to I and Q out | 3 | 5.85 mA |
| phase_interp | I and Q, t0..t15, si sq to outp outn | 2 | 3.91 mA |
| clk_buf | inp inn to outp outn | 2 | 3.15 mA |
| cml_div2 | ckp ckn to I and Q | 2 | 1.39 mA |
| cml_demux12 | inp inn, ckp ckn to out0 out1 | 2 | 1.4 mA (first stage) |
| cml_demux14 | three cml_demux12 | 2 + 2 + 2 | 3.19 mA |
| bias | iref to one output for each block's ibias pin | | 14.9 mA from vdd |

The block currents come from each block's own bench at tt (schematic).

## Interpolator control

The interpolators take 16 thermometer controls and two sign controls rather than a binary code, so that the word-clock logic can register them and every code step moves exactly one unit. Code c = 16q + k puts nQ units on the Q pair, nQ = k for even q and 16 - k for odd q, with t0 to t(nQ-1) high. si is high for q = 0 and 3, sq for q = 0 and 1. A sign changes only where its pair carries no units. Increasing code delays the clock by 3.125 ps a code on average.

## Block results

Figures from the block benches, schematic, from the `signoff run` of `.ci/run` in a clean clone at commit d3af916, at every corner (and over mismatch samples at tt where the row asks for them).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Return loss, 10 MHz to 5 GHz (rl) | at least 10 dB | 13.04 dB | 11.09 dB | 11.40 dB |
| Sampler offset, 3 sigma over 30 samples (sampler) | +-10 mV | 6.98 mV | | |
| Tap DAC full scale (tapdac) | at least 23 mV | 30.06 mV | 30.20 mV | 29.60 mV |
| Tap DAC largest step (tapdac) | at most 1.5 mV | 0.98 mV | 0.98 mV | 0.96 mV |
| Threshold full scale (thdac) | at least 155 mV | 185.7 mV | 194.3 mV | 173.2 mV |
| Threshold largest step (thdac) | at most 10 mV | 6.15 mV | 6.38 mV | 5.75 mV |
| Interpolator largest step, data / edge (interp) | at most 6.25 ps | 3.49 / 3.50 ps | 3.30 / 3.31 ps | 3.77 / 3.74 ps |
| Interpolator reversals (interp) | 0 | 0 | 0 | 0 |
| Tap settled at the sampling edge, k = 2..5, both parities (taps) | at least 90 % | 97.1 % | 97.4 % | 97.2 % |
| CTLE boost at 5 GHz, both stages, code 7 (ctle) | at least 16 dB | 21.49 dB | 20.05 dB | 22.08 dB |

The thdac bench powers up once and steps every code in one transient; its largest step reads 0.1 to 0.17 mV above the operating-point search it replaced.

The taps bench runs with a node shunt, trtol 1 and reltol 1e-4, because a NaN in the HBT self-heating limiter stopped its transient at CKD edges (see the failures note). One power-up serves its five 5 ns segments (tap a at zero, then at positions 2 to 5); from five separate power-ups (the CI run of b207b90) to the segments (`signoff sim` of the taps bench), the smallest settled share moved from 96.80 to 97.06 % at tt, 97.27 to 97.38 % at ss_hot and 97.27 to 97.22 % at ff_cold, in 40 % less time.

Figures from the blocks' own development decks, schematic, run by hand with each corner's model header:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| CTLE DC gain, one stage | -2.00 dB | -1.94 dB | -2.05 dB |
| CTLE boost at 5 GHz, one stage, code 7 | 8.6 dB | 8.1 dB | 8.7 dB |
| Summer DC gain | -1.00 dB | -1.59 dB | -0.64 dB |
| Summer bandwidth with its sampler load | 16.8 GHz | 13.2 GHz | 21.0 GHz |
| Tap step settled 45 ps after the tap data edge (summer alone) | 95.8 % | 93.9 % | 97.4 % |
| Sampler clock-to-Q | 17.0 ps | 22.5 ps | 13.8 ps |
| Divider clock-to-Q, 5 GHz in | 18.4 ps | 24.3 ps | 14.4 ps |
| Narrowest demux retiming window (demux_dev) | 91.8 ps | 97.7 ps | 86.1 ps |

## CTLE

Each stage steers its tail units between a peaking pair and a flat pair that are equal at DC, so the DC gain holds at every code. A code bit that turns a group off cuts its tails at the base and leaves a 150 um rhigh bleed on each pair emitter, so no node is left to junction leakage in any code state. Both stages into the summer, from the ctle bench (AC, schematic, `signoff sim` on commit d7bc32b; the CI run of cbaed26 gave the same code 7 boost):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC gain, both stages | -3.57 dB | -3.50 dB | -3.51 dB |
| Boost at 5 GHz, codes 0 to 7 | 0.19, 5.42, 9.45, 12.75, 14.95, 17.42, 19.56, 21.49 dB | 0.01, 4.98, 8.66, 11.85, 13.69, 16.12, 18.14, 20.05 dB | 0.25, 5.35, 9.61, 12.86, 15.61, 17.99, 20.21, 22.08 dB |

These are the stage with RL and every RE 1.25 times as large (ctle bench, `signoff sim` on commit d7bc32b, schematic), which keeps the DC gain within 0.002 dB over the codes and gives code 7 at least 17.64 dB at every crossed corner (`doc/crossed_corners.md`). Before that change code 7 gave 17.66, 16.37 and 18.11 dB.

The bench loads the second stage with the summer alone, because the summer with its five samplers has no AC operating point at ss_hot. At ff_cold, where both converge, the samplers move the boost of codes 0 and 7 by less than 0.001 dB.

## Logic and model

The word-clock logic (`rtl/`, described in `doc/logic.md`) holds the bang-bang CDR, the training sequencer, the sign-sign LMS of both taps and the threshold, the PRBS7 checker and the registers. The real-number model (`model/`, described in `doc/model.md`) evaluates the summer at the sampling instants from a pulse-response table built from the model's parameters, around the same RTL, built by Verilator.

The logic bench runs 45 cases on nominal parameters and none fails (`signoff sim` on commit c3fd47b); vdc_180mv ends in status 11 (position 1 beyond the threshold DAC) with both taps zero. Its loop latency is 2 words in the logic (Icarus latency test). The logic bench, which reads latency and limit cycle in its prbs_0ppm case, printed 5 words and +-3.0 codes on c3fd47b, against 4 words and +-2.5 codes before; the data-mode loop did not change, and the case's noise realization shifts with the training timeline. The Icarus reset test finds no unknown output. Synthesis with Yosys gave about 13,900 cells and 1,417 flip-flops before the sequencer repair and 14,065 cells and 1,460 flip-flops on c3fd47b, and ABC's estimate of the longest path on the slow Liberty is 5.76 ns against the 6.4 ns word (no wires or clock tree, not the flow's slack).

The lane and model benches take the model's parameters from transistor runs of the blocks at their own corner. The figures below are from the lane bench's block runs (schematic) in the `signoff run` of `.ci/run` at commit d3af916, but for the bias ratios, which come from the run of 7006f6e (the later runs do not print them):

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tap gain (tapdac) | 0.970 mV a code | 0.974 mV a code | 0.955 mV a code |
| Threshold step (thdac) | 5.99 mV a code | 6.27 mV a code | 5.59 mV a code |
| Tap settled at the sampling edge (taps) | 97.1 % | 97.4 % | 97.2 % |
| Clock insertion, bench pins to CKD at code 0 (phase table on the bias block) | 66.1 ps | 75.4 ps | 58.2 ps |
| Excess pad-to-summer delay over the fitted filters | 5.7 ps | 10.9 ps | 3.0 ps |
| Summer swing limit L, L tanh(x / L) fitted to the front-end step at boost 7 | 0.231 V | 0.219 V | 0.233 V |
| Bias block current on the front-end pins over its units (bias block alone, powered up) | 0.993 | 0.955 | 1.033 |

## Bias block

Each block's ibias pin has its own cell of as many 100 uA units as the block takes. A cell is a 1:1 pMOS mirror in weak inversion (240/0.2 um a unit), cascoded so that its diode and output sit at the same Vsd, fed by a cascoded nMOS sink on a gate line that an eight-times copy of the reference drives. At power-up every pMOS gate rides up with vdd, so each cell pulls its own gates down until it carries about two thirds of its sink current, and a follower charges the nMOS gate line until it is within 20 to 40 mV of the reference. The block has no DC operating point with the ss models, because of these start-up loops, so its bench runs transients only. The first bias block held every output within 1.7 to 2.4 % over a 0 to 0.95 V pin, but its 2.6 nF gate line took about 10 us to settle; the new block settles in nanoseconds and gives up about 1 to 3 % of that accuracy. A start cell beside each decoupled output kicks its line from vdd at power-up and turns off 60 to 130 mV below the line's final level, with hysteresis, so the decoupled lines settle about as fast as the bare ones.

Figures from the bias bench, schematic, in the `signoff run` of `.ci/run` at commit d3af916. Settling is counted from the end of the 2 ns ramp to within 1 % of the value at 20 ns.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Settling, outputs without decoupling | 5.93 ns | 7.64 ns | 6.07 ns |
| Settling, every output with its block's decoupling | 6.52 ns | 7.64 ns | 6.53 ns |
| Output against 3 x iref on ibsum, worst of 0, 0.3, 0.6, 0.8 and 0.95 V | 3.07 % | 3.94 % | 5.73 % |
| Worst output against its nominal units x 100 uA | 0.68 % | 4.49 % | 3.30 % |
| Current from vdd | 15.5 mA | 14.9 mA | 16.1 mA |
| Largest voltage across the block during power-up | 1.23 V | 1.17 V | 1.28 V |

The largest errors sit at the ends of the sweep, at 0 V (ff_cold) and 0.95 V (ss_hot); at 0.6 and 0.8 V the output is within 1.3 % at tt, 1.8 % at ss_hot and 3.9 % at ff_cold. Over 10 mismatch samples at tt, when the block still had one cell for each 100 uA output, the error of one output had a sigma of about 2.1 %.

## Lane results

The whole transistor lane, pad to the eight 1.25 Gb/s outputs, powered up from zero at each corner, with the codes that the real logic found on the model at the same corner (lane bench in the `signoff run` of `.ci/run`, commit d3af916, schematic).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 |
| Eye height at the summer | at least 50 mV | 161.1 mV | 181.6 mV | 149.7 mV |
| Eye width at the summer | at least 0.45 UI | 0.860 UI | 0.769 UI | 0.830 UI |
| Residual, first and second tapped position | +-2.5 mV | -0.76, -0.18 mV | **-4.92, -3.26 mV** | +0.32, -0.44 mV |
| Model eye against the transistor eye | at most 20 % | 8.0 % | 7.8 % | 8.0 % |
| Sampling instant against the eye centre | +-0.15 UI | +0.028 UI | +0.014 UI | +0.037 UI |
| Boost code (model), h1 | | 3, -7.9 mV | 4, -1.3 mV | 4, -23.9 mV |
| V_DC at the summer | | 94.6 mV | 100.1 mV | 87.2 mV |
| Narrowest demux retiming window, the error stream's included | | 93.2 ps | 90.4 ps | 94.8 ps |
| Lane power, both rails | | 228.3 mW | 200.9 mW | 254.0 mW |

The boost choice takes the largest trained eye among the codes whose taps stay inside the DAC and whose model, codes frozen, leaves at most 1.5 mV at each tapped position (the README gives every code's eye and status). No code ends in status 4. At ss_hot the residuals miss (-4.92 and -3.26 mV), because the tap DACs' reference line in the summer still charges across the compared window there (the residual at the first tapped position moves by 6.4 mV between the window's halves) and because, with settled taps, the model overstates the k = 2 post-cursor by about 16 %; the rows stand in `signoff/pending`. The PRBS run is trapezoidal at a 4 ps step limit with sine bench clocks and a transmitter source without breakpoints. Against gear at 1 ps on the same decks it reads the eye 4.0 and 11.5 mV low at tt and ss_hot and the residuals within 0.53 mV (see Design failures, Lane).

From the op bench (same run, schematic), over one lane power-up at boost 0 whose codes are written to boost 7 halfway, with every tap mux cell selected in one half and deselected in the other, the largest npn13G2 Vce is 1.468, 1.405 and 1.568 V, and the largest voltage across an sg13_lv device is 1.202, 1.144 and 1.261 V. The op bench runs trapezoidal at a 4 ps limit; against gear at 2 ps it gave the same extremes at tt and ss_hot and a Vce 3 mV higher at ff_cold. The extremes are read before the write and from 1 ns after it; through the write itself a CTLE boost switch saw 1.284 V at tt in an earlier run (see Design failures, Lane). The tap mux's park switches are thick-oxide nMOS, rated above every rail.

From the model bench of the same run (model, parameters from block runs at the corner and at the far ends of temperature and supply, the far ends' AC at the trained boost code, every coefficient printed): 0 errors in 2,000,000 bits at tt, ss_hot and ff_cold, trained at the corner and then under the 5 % rail step, the ramp to -20 C and on to 110 C and the +-200 ppm sweep, at boost 3, 5 and 3. The model bench's own parameter file, whose clock table comes from the interpolator deck, lets it take a higher code than the lane at ss_hot. Its jitter tolerance estimate for 0.3 UIpp at 4 MHz, with 1 ps rms RJ, 2 mV rms noise and the loop's lag, is log10 BER -14.96, -7.34 and -10.55 (an estimate, not a measurement; the stretch row's -12 is missed at ss_hot and ff_cold, where 0.26 and 0.275 UIpp are tolerated, and `signoff/pending` lists it). The bathtub at tt is in `doc/bathtub_tt.png`, the eye at ss_hot in `doc/eye_ss_hot.png` and the training trace on the lane's tt parameters in `doc/training_tt.png`.

