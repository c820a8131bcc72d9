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
| Clock inputs | I and Q at 5 GHz, CML at collector level, Q lagging I by a quarter period (50 ps), so that a higher interpolator code delays the sampling clock |
| Reference | 100 uA into iref |

## Block interfaces

CML signals between blocks sit at collector level, high near vcc and low about 0.3 V below it. Data enters every two-level stage at collector level, and only clock paths take an emitter follower. Every block sinks its bias as a number of 100 uA units from the bias block into its own npn reference diode; the pin voltage is the block's tail bias line.

| Block | Signal ports | Bias units | vcc current at tt |
|---|---|---|---|
| rx_term | padp padn to inp inn | none | 0.20 mA |
| ctle_stage | inp inn to outp outn, boost0..2, load at loadp loadn | 5 | 4.45 mA |
| ctle_load, ctle_load_split | loadp loadn to vcc | none | carries the stage's |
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

Figures from the block benches, schematic, from the `signoff run` of `.ci/run` in a clean clone at commit 1c79d15, at every corner (and over mismatch samples at tt where the row asks for them).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Return loss, 10 MHz to 5 GHz (rl) | at least 10 dB | 13.04 dB | 11.09 dB | 11.40 dB |
| Sampler offset, 3 sigma over 30 samples (sampler) | +-10 mV | 6.98 mV | | |
| Tap DAC full scale (tapdac) | at least 23 mV | 30.06 mV | 30.20 mV | 29.60 mV |
| Tap DAC largest step (tapdac) | at most 1.5 mV | 0.98 mV | 0.98 mV | 0.96 mV |
| Tap DAC kick current once latched (tapdac) | at most 0.1 uA | 4.1e-5 uA | 1.7e-4 uA | 2.3e-5 uA |
| Error sampler offset, 3 sigma over 30 samples (sampler_th) | +-38 mV, unmet | -41.65 / +33.83 mV | | |
| Threshold full scale (thdac) | at least 155 mV | 185.7 mV | 194.3 mV | 173.2 mV |
| Threshold largest step (thdac) | at most 10 mV | 6.15 mV | 6.38 mV | 5.75 mV |
| Interpolator largest step, data / edge (interp) | at most 6.25 ps | 3.49 / 3.51 ps | 3.30 / 3.32 ps | 3.77 / 3.74 ps |
| Interpolator reversals (interp) | 0 | 0 | 0 | 0 |
| Tap settled at the sampling edge, k = 2..5, both parities (taps) | at least 90 % | 96.9 % | 97.5 % | 97.4 % |
| CTLE boost at 5 GHz, both stages, code 7 (ctle) | at least 16 dB | 21.48 dB | 20.03 dB | 22.07 dB |

The thdac bench powers up once and steps every code in one transient; its largest step reads 0.1 to 0.17 mV above the operating-point search it replaced.

The taps bench runs with a node shunt, trtol 1 and reltol 1e-4, because a NaN in the HBT self-heating limiter stopped its transient at CKD edges (see the failures note). One power-up serves its five 5 ns segments (tap a at zero, then at positions 2 to 5); from five separate power-ups (the CI run of b207b90) to the segments (`signoff sim` of the taps bench), the smallest settled share moved from 96.80 to 97.06 % at tt, 97.27 to 97.38 % at ss_hot and 97.27 to 97.22 % at ff_cold, in 40 % less time.

Figures from the blocks' own development decks, schematic, run by hand with each corner's model header:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| CTLE DC gain, one stage on ctle_load | -2.00 dB | -1.94 dB | -2.05 dB |
| CTLE boost at 5 GHz, one stage on ctle_load, code 7 | 8.6 dB | 8.1 dB | 8.7 dB |
| Summer DC gain | -1.00 dB | -1.59 dB | -0.64 dB |
| Summer bandwidth with its sampler load | 16.8 GHz | 13.2 GHz | 21.0 GHz |
| Tap step settled 45 ps after the tap data edge (summer alone) | 95.8 % | 93.9 % | 97.4 % |
| Sampler clock-to-Q | 17.0 ps | 22.5 ps | 13.8 ps |
| Divider clock-to-Q, 5 GHz in | 18.4 ps | 24.3 ps | 14.4 ps |
| Narrowest demux retiming window (demux_dev) | 91.8 ps | 97.7 ps | 86.1 ps |

## CTLE

Each stage steers its tail units between a peaking pair and a flat pair that are equal at DC, so the DC gain holds at every code. A code bit that turns a group off cuts its tails at the base and leaves a 150 um rhigh bleed on each pair emitter, so no node is left to junction leakage in any code state.

The load from vcc to the cascode collectors is a cell of its own, so the two stages share their input devices and differ in gain:

| Stage | Load | Differential load | Common-mode drop |
|---|---|---|---|
| xctle1, on the pads | ctle_load_split: a common RL/3 from vcc, RL/3 on each side under it | RL/3 | I RL, as ctle_load |
| xctle2, into the summer | ctle_load: RL on each side | RL | I RL |

RL is about 119 ohm at tt (rppd with a 21 ohm rsil trim on top, from a DC run of the two load cells alone at 1.4 mA a side). Each third in ctle_load_split is three RL devices in parallel, so ratio and temperature trim follow ctle_load. The first stage therefore gives 9.54 dB less gain at the same output common mode, and the followers, the second stage's input and every tail keep their operating points. The gain is cut ahead of the second stage because at the full 400 mVppd launch the second stage, with the first stage's full gain ahead of it, compressed the transitions that the taps cancel (see Design failures, Front end).

Both stages into the summer, from the ctle bench (AC, schematic, `signoff sim` of the ctle bench on commit c5ce212):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC gain, both stages | -13.11 dB | -13.04 dB | -13.05 dB |
| Boost at 5 GHz, codes 0 to 7 | 0.18, 5.41, 9.44, 12.74, 14.94, 17.41, 19.55, 21.48 dB | 0.00, 4.96, 8.64, 11.83, 13.67, 16.10, 18.12, 20.03 dB | 0.24, 5.34, 9.60, 12.85, 15.60, 17.99, 20.20, 22.07 dB |

The DC gain stays within 0.003 dB over the codes. Against the equal stages of commit d7bc32b (-3.57, -3.50 and -3.51 dB) the DC gain fell by 9.54 dB at every corner and the boost of every code moved by at most 0.02 dB, and return loss (rl bench, code 4) is unchanged at 13.04, 11.09 and 11.40 dB. At the six crossed corners code 7 gives at least 17.62 dB (ss_bcs_hot) and return loss at least 11.25 dB (ss_bcs_cold), against 17.64 and 11.25 dB before (`make crossed BENCHES="ctle rl op"` on commit c5ce212, schematic).

The bench loads the second stage with the summer alone, because the summer with its five samplers has no AC operating point at ss_hot. At ff_cold, where both converge, the samplers move the boost of codes 0 and 7 by less than 0.001 dB.

## Logic and model

The word-clock logic (`rtl/`, described in `doc/logic.md`) holds the bang-bang CDR, the training sequencer, the sign-sign LMS of both taps and the threshold, the PRBS7 checker and the registers. The real-number model (`model/`, described in `doc/model.md`) evaluates the summer at the sampling instants from a pulse-response table built from the model's parameters, around the same RTL, built by Verilator.

The model holds every word back 2 words between the samplers and the logic, the latency that the CML 1:4, cml2cmos, the CMOS 1:4 and the registered gearbox are taken to add until they are built and measured. The logic bench runs 89 cases on the nominal and ss_hot parameters with it, 48 start cases at 0 and +-200 ppm and every latch group at +-3 sigma among them, and none fails (`signoff sim signoff/lestap.toml logic --corner tt` on 43ca1db); vdc_180mv ends in status 11 (position 1 beyond the threshold DAC) with both taps zero. Its loop latency is 2 words in the logic (Icarus latency test), and the bench, which reads latency and limit cycle in its prbs_0ppm case, prints 6 words and +-5.0 codes. The Icarus reset test finds no unknown output. Synthesis with Yosys gives 14,823 cells and 1,519 flip-flops on 43ca1db, with the held rate from block means (14,065 and 1,460 on c3fd47b). ABC's estimate of the longest path on the slow Liberty, 5.76 ns against the 6.4 ns word on c3fd47b, has not been run again.

The lane and model benches take the model's parameters from transistor runs of the blocks at their own corner. The figures below are from the lane bench's block runs (schematic) in the `signoff run` of `.ci/run` at commit ef1ea49, but for the bias ratios, which come from the run of 7006f6e (the later runs do not print them):

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tap gain (tapdac) | 0.970 mV a code | 0.974 mV a code | 0.955 mV a code |
| Threshold step (thdac) | 5.99 mV a code | 6.27 mV a code | 5.59 mV a code |
| Tap settled at the sampling edge (taps) | 96.9 % | 97.5 % | 97.4 % |
| Clock insertion, bench pins to CKD at code 0 (phase table on the bias block) | 66.1 ps | 75.4 ps | 58.2 ps |
| Excess pad-to-summer delay over the fitted filters | 5.7 ps | 9.8 ps | 3.4 ps |
| Summer swing limit L, L tanh(x / L) fitted to the front-end step at boost 7 | 0.239 V | 0.215 V | 0.244 V |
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

The whole transistor lane, pad to the eight 1.25 Gb/s outputs, powered up from zero at each corner, with the codes that the real logic found on the model at the same corner (lane bench in the `signoff run` of `.ci/run`, commit b49db4c, schematic). The compared window starts at bit 200 of 366.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, at least 127 | 0 of 136 | 0 of 136 | 0 of 136 |
| Eye height at the summer | at least 50 mV | 91.41 mV | 105.11 mV | 68.80 mV |
| Eye width at the summer | at least 0.45 UI | 0.850 UI | 0.778 UI | 0.824 UI |
| Residual, first and second tapped position | +-2.5 mV | +1.955, -0.883 mV | +2.002, -1.313 mV | +1.902, -0.313 mV |
| Model eye against the transistor eye | at most 20 % | 0.1 % | 1.4 % | 0.2 % |
| Sampling instant against the eye centre | +-0.15 UI | +0.011 UI | +0.035 UI | +0.019 UI |
| Kick latched before the first compared bit | at least 0 ns | 16.72 ns | 11.87 ns | 20.26 ns |
| Tap unit current across the window against its end-of-run value | +-1 % | 0.26 % | 0.75 % | -0.25 % |
| Boost code (model), h1 | | 6, -19.36 mV | 7, -16.24 mV | 6, -24.59 mV |
| V_DC at the summer | | 41.7 mV | 35.7 mV | 39.0 mV |
| Narrowest demux retiming window, the error stream's included | | 86.3 ps | 91.1 ps | 94.5 ps |
| Lane power, both rails | | 229.1 mW | 202.1 mW | 254.2 mW |
| PRBS run step limit | | 4 ps | 4 ps | 4 ps |

The boost choice takes the largest trained eye among the codes whose taps stay inside the DAC, whose model, codes frozen, leaves at most 1.5 mV at each tapped position, and whose trained eye reaches 50 mV (the README gives every code's eye and status). No code ends in status 4. With the first stage's gain cut the choice takes boosts 6 and 7, where tap A trains to +12 to +23 codes. Each tap DAC starts its reference line with a kick that mirrors twelve times the shortfall of a copy of the line's diode current into the line and latches off once the line is up; at the end of the run its gate sits at 0.104, 0.128 and 0.091 V. Across the compared window a tap unit's current still swings by 2 to 3 % at tt and ss_hot, because the kick fades slowly near the settled line and its latch pulls the line down through the kick's gates; at ff_cold it stays within 0.4 % (see Design failures, Summer). The PRBS run is trapezoidal at a 4 ps step limit with sine bench clocks and a transmitter source without breakpoints. Against gear at 1 ps on the same decks it reads the eye 4.0 and 11.5 mV low at tt and ss_hot and the residuals within 0.53 mV (see Design failures, Lane).

From the op bench (same run, schematic), over one lane power-up at boost 0 whose codes are written to boost 7 halfway, with every tap mux cell selected in one half and deselected in the other, the largest npn13G2 Vce is 1.468, 1.405 and 1.565 V, and the largest voltage across an sg13_lv device is 1.202, 1.142 and 1.261 V. The op bench runs trapezoidal at a 4 ps limit; against gear at 2 ps it gave the same extremes at tt and ss_hot and a Vce 3 mV higher at ff_cold. The extremes are read before the write and from 1 ns after it; through the write itself a CTLE boost switch saw 1.284 V at tt in an earlier run (see Design failures, Lane). The tap mux's park switches are thick-oxide nMOS, rated above every rail.

From the model bench of the same run (model, parameters from block runs at the corner and at the far ends of temperature and supply, the far ends' AC at the codes that pass the boost choice, every coefficient printed): 0 errors in 2,000,000 bits at tt, ss_hot and ff_cold at every code that passes the boost choice, with the data latches at 0, +6.98, -6.98 mV and opposite signs, trained at the corner and then under the 5 % rail step, the ramp to -20 C and on to 110 C and the +-200 ppm sweep. Its jitter tolerance estimate for 0.3 UIpp at 4 MHz, with 1 ps rms RJ, 2 mV rms noise and the loop's lag, centred on the middle of the bathtub's opening at 1e-12, is log10 BER -2.47, -1.82 and -2.19 at worst over those codes and offsets (boost 6 at tt and ss_hot, boost 5 at ff_cold, data latches at +6.98 mV; an estimate, not a measurement), which misses the stretch row's -12. The loop's lag now carries the deserialiser's 2 words, and the model reads 4 to 9 words of loop latency from code to code, mostly 7 or more, against 4 to 5 without them. An edge latch's offset moves the lock point in pulse mode and training and leaves a dead zone of about the offset over the edge's slope in mission mode, which the estimate does not carry. The bathtub at tt is in `doc/bathtub_tt.png`, the eye at ss_hot in `doc/eye_ss_hot.png` and the training trace on the lane's tt parameters in `doc/training_tt.png`.

