# Lane model

The lane model is a set of real-number SystemVerilog blocks around the same word-clock RTL that the chip carries (`lestap_logic`). Verilator builds the blocks, the RTL and a small C++ file for the parameter file into one binary. The model evaluates the summer only at the sampling instants of the data, edge and error samplers, from a pulse-response table, which is what lets the logic train and run for millions of UI in seconds.

We use the model for the logic bench, the stress run, the choice of boost code and the waveform that the lane's model agreement row compares. Every figure in this note comes from the model, none from the schematic or an extracted layout.

## Blocks

| Block | File | What it computes |
|---|---|---|
| Channel and pad | parameter file | `pad.pulse`, the differential pad voltage for one +1 symbol on a zero baseline, at 1 ps steps |
| CTLE | `model/front_end.sv` | two stages in series, each g (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) at its own boost code |
| Summer | `model/front_end.sv` | g / (1 + s/wp), then L tanh(x / L) on the data path at each sampling instant; the tap currents add after it |
| Excess delay | `model/front_end.sv` | `delay.pad_to_summer` added after the filters |
| Tap DAC | `model/front_end.sv` | w tap.gain (s d[n-k] + (1 - s) d[n-k-1]) at bit n, s the settled fraction, d the decisions as +-1 |
| Samplers | `model/front_end.sv` | data: summer minus `sampler.offset` and the latch's own offset above 0; error (CKD rising, even bits): summer minus its offset above t threshold.step; edge: summer minus `sampler.offset` and the latch's own offset above 0, with the taps halfway through their step |
| Interpolators | `model/interp_decode.sv`, `model/front_end.sv` | thermometer and sign controls decoded back to a code, then `interp.phase` plus `clock.insertion` |
| Far end | `model/front_end.sv` | training pulse every 65 UI on a '0' baseline, or PRBS7, at its own UI for a frequency offset |
| Noise and RJ | `model/model_pkg.sv` | Gaussian, `noise.rms` on every sample and `rj.rms` on every CKD and CKE edge, from a seeded xorshift64* generator |
| Supply and temperature | `model/model_dpi.cpp` | every scalar NAME moves by NAME.temp a kelvin and NAME.supply per relative rail step |
| Bench | `model/lestap_model.sv` | word clock, reset, register access, the cases' sequences and the figures |

The CTLE and summer are discretised by the bilinear transform at the pad pulse's 1 ps step. The model stops with an error if a pole or zero lies above a quarter of the sampling rate, because the bilinear transform folds such a corner into a slowly decaying ring near Nyquist.

## Large signal

The CTLE stages and the summer's gm pair run out of tail current at the top of a boosted edge, and a long run of one symbol sits near that limit too. The model passes the linear sum at each sampling instant through L tanh(x / L), with L = `summer.limit`, which keeps the sign and the small-signal gain, and adds the tap currents after it, as they add in the summer's load. A V_DC asked of the logic bench is the summer's own level, so the linear one is L atanh(V_DC / L). The residuals that the model prints take the ISI through the compression's slope at the cursor's level; h[k] is printed linear.

The lane and model benches fit L to the front-end step at boost 7 (`lestap.params.fit_limit`): the step through the fitted filters, delayed by the excess delay, against the transistor summer, L searched from 0.02 to 5 V. On the steps of the CI run of 95d8228 (schematic) it gave 0.233, 0.221 and 0.229 V at tt, ss_hot and ff_cold, and the rms misfit fell from 10.8, 16.5 and 7.1 mV to 2.3, 1.9 and 2.9 mV. There is no step at the far ends of temperature and supply, so L has no coefficients. The jitter tolerance estimate in `lestap.budget` uses the linear pulse.

## Sampled evaluation

The table is the summer's response to one +1 symbol: the pad pulse through both CTLE stages and the summer, then delayed by the excess delay. It is rebuilt whenever a boost code changes, the temperature moves by 0.5 K or the rails by 0.1 %.

A sample at instant T sums the symbols of the last 48 UI, each weighted by the table at its own delay, and weights the rest of the response (summed over every later UI) by the mean of the 128 symbols before those 48 UI. For each word the model takes one row of the table at the word's data phase and one at its edge phase, with their slopes. Every sample of the word is then a dot product over the row, to first order in its small offset from the row's phase (RJ and the drift of a frequency offset across the word, at most a few ps). A debug run (`+trace=1`) checks the first bit of every word against the direct sum.

The loop closes as follows. The samples of word w use the interpolator codes that the logic registered at the edge before word w, and the word would reach the logic's ports at the edge after word w, which adds two words to the logic's own latency. The model then holds every data, edge and error word back by the deserialiser's latency, 2 whole words, as the CML 1:4, cml2cmos, the CMOS 1:4 and the registered gearbox will in the chip. The figure stands until those blocks are built and their latency is measured. `+deser_words=N` sets another for a recorded run, and the model prints the latency it ran with as `deser_words`. Every bench that uses the model (logic, model, lane and the boost sweep) runs with the 2 words.

A positive frequency offset means a far end faster than the receiver. When the offset changes, the far end keeps its phase: the symbol at the middle of the first word computed with the new offset keeps its time and only later symbols move. A test holds both to a known answer, with the codes standing still: 20 words at +-200 ppm move the sampling instant 0.256 UI against the cursor, and the opposite offset brings it back. Codes are unwrapped, so the sampling instant moves on smoothly through the 64-code wrap.

Besides the logic's PRBS checker, the model compares every data decision of a data run with the symbol whose cursor lies nearest its instant. This count does not depend on the checker's lock, which a burst of errors can drop and restart.

The model ran at 2.16 and 2.21 million UI a second on one core in the recorded logic bench runs below (all cases together, RTL included), and at 1.25 million UI a second in the stress run, where the table is rebuilt 264 times.

## Assertions

| Check | Where |
|---|---|
| Each interpolator's controls are a valid code (contiguous thermometer, quadrant from the signs) | `interp_decode` |
| At most one code a word, exactly one unit moved for a code step and none otherwise | `interp_decode` |
| A sign moves only where its pair carries no unit on one side of the step | `interp_decode` |
| No unknown bit on boost, tap, threshold and read data | bench |
| The two taps never share a position while either is non-zero, and no tap or threshold code is a negative zero | bench |
| Boost codes written to the register reach the model | bench |

A failed assertion prints a line beginning `assertion:` and is counted in `assertion_failures`, which fails the case. Verilator simulates two states, so the unknown-bit check cannot fire there. Unknown outputs are the Icarus reset test's job, and the bench builds with `--x-initial unique` so that an uninitialised register shows up as a wrong value.

## Parameter file

One `name value...` line each, SI units, `#` comments. The names are those of the interface between the logic and the model: `ui`, `pad.dt`, `pad.pulse`, `ctle.C.gain`, `ctle.C.zero`, `ctle.C.pole1`, `ctle.C.pole2` for C = 0..7, `summer.gain`, `summer.pole`, `summer.limit`, `delay.pad_to_summer`, `tap.gain`, `tap.settled`, `threshold.step`, `sampler.offset`, `clock.insertion`, `clock.clk_to_q`, `interp.phase` (64 values), `noise.rms`, `rj.rms`, and optional `NAME.temp` and `NAME.supply` for any scalar. A name given twice, a value that is not a number or a missing name stops the run. The temperature at which the parameters were measured is given on the command line (`--reference-celsius`, 27 C unless set). `pad.dt` must divide the UI, and the pad pulse must be longer than the 48 UI span.

`clock.clk_to_q` only shapes the tap steps in the waveform output.

## Latch offsets

The latches are untrimmed, so each one carries its own input offset, set on the model's command line in volts and zero unless given. `sampler.offset` from the parameter file is the nominal offset of a symmetric sampler, and the data and edge latches' own offsets add to it. The even bits of a word (and of a frozen stretch) are the CKD latches', the odd bits the CKDB latches'.

| Plusarg | Latch | Enters as |
|---|---|---|
| `+offset_even` | data latch on CKD, beside the error latch | summer minus `sampler.offset` minus this, above 0 |
| `+offset_odd` | data latch on CKDB | as above |
| `+offset_edge_even`, `+offset_edge_odd` | edge latches | the same, at the edge instants that feed the CDR's votes |
| `+offset_error` | error latch | summer minus this, above the threshold DAC's level |

A test on the known-answer parameters (every sample at +-0.2 V) checks that an offset of 0.25 V fixes every decision of its own latch and leaves the other latch's alone, and that +-0.15 V moves no decision.

The error latch's offset moves every 50 % point of the threshold sweep by the same amount, the baseline 32 UI after the cursor among them. Each height is taken against that baseline, so the tap choice does not see the offset, and the LMS threshold counter, which adapts on the same bits as the taps, ends the offset's worth of codes from where it would end without it. It still takes from the threshold DAC's reach. The signal detector takes its level from the summer's rest, found with the error latch itself, so the offset cancels there too (the SIGNAL state in the logic note).

An edge latch's offset moves the CDR's lock point where rising transitions vote alone (pulse mode and training). In mission mode both edges vote, and an offset on an edge latch leaves a dead zone of about the offset over the edge's slope, within which the loop does not see the phase.

## Threshold DAC reach

The threshold DAC must reach the training pulse's cursor and its baseline, each moved either way by the error latch's offset. At every trained code we take the cursor as the model's level at the sweep's mean instant, 2 h[0] - V_DC, and the baseline as -V_DC. The margin is 155 mV, the DAC's range by the specification, less the offset allowance, less the larger magnitude of the two. The allowance is the limit of the project's row on the error sampler's offset (`sampler_th_offset`, 38 mV): the DC gain budget lets V_DC reach 117 mV at ff_cold, which leaves 38 mV of the 155 mV. The lane bench prints `threshold_reach_margin_mv_boost_C` at every trained code and `threshold_reach_margin_mv` at the chosen code, and the model bench prints the former at every passing code and the least of them as the latter. No row gates the margin yet.

| Parameters | Run | V_DC | Cursor at boost 7 | Margin at boost 7 | Least margin over the codes |
|---|---|---|---|---|---|
| tt | `python3 -m lestap.model boost FILE --start -28.8` on the params.txt of the model bench of 146d058 | 31.8 mV | 106.7 mV | +10.3 mV | +10.3 mV (codes 1 to 7 trained) |
| ss_hot | the model bench of ac42a20 (`LESTAP_EXTRA_SIMULATORS=1 signoff sim signoff/lestap.toml model --corner ss_hot`) | 34.7 mV | 100.4 mV | +16.6 mV | +16.6 mV (codes 3 to 7 passing) |
| ff_cold | as tt, on the params.txt of the model bench of 146d058 | 28.7 mV | 100.2 mV | +16.8 mV | +16.8 mV (codes 1 to 7 trained) |

All three come from the model on parameters from transistor runs of the schematic, and boost 7 is the code chosen in each. The cursor, not V_DC, sets the margin at these codes. With the error sampler's measured 41.65 mV in place of the allowance the margin at tt boost 7 would be +6.7 mV.

## Nominal parameters

The logic bench runs on nominal parameters, `tests/cases/model_nominal.txt`, written by `tests/cases/model_nominal.py` (`make model-parameters`). It has no transistor corner. The benches with corners take their model parameters from transistor runs at their own corner.

| Parameter | Nominal value | Source |
|---|---|---|
| pad.pulse | 72.6 mV peak at 1.95 ns, V_DC 181.3 mV | the channel generator's analytic RLGC response, into 44 ohm and 100 fF a side (the rx_term budget of the architecture), from 50 ohm a side with 400 mV EMF and 30 ps edges; 20 ns kept |
| ctle.C.gain | -2.00 dB at every code | datasheet, development decks, tt |
| ctle.7.zero | 1.70 GHz | solved so that code 7 gives the datasheet's 8.6 dB boost at 5 GHz (development decks, tt) |
| ctle.C.pole1, ctle.C.pole2 | 10 GHz, 20 GHz | assumed, no transistor figure yet |
| ctle.C.zero, C < 7 | 10 GHz at code 0 to 1.93 GHz at code 6 | the stage steers its tail in sevenths between a peaking and a flat pair, so code C puts C/7 of its transconductance on the peaking pair |
| summer.gain, summer.pole | -1.00 dB, 16.8 GHz | datasheet, development decks, tt, with the sampler load |
| delay.pad_to_summer | 0 | no transistor step delay to match |
| tap.gain | 0.868 mV a code | datasheet, block results, tapdac at tt: 26.90 mV over 31 codes |
| tap.settled | 0.962 | datasheet, block results, taps at tt |
| threshold.step | 5.99 mV | datasheet, block results, thdac at tt: 185.8 mV over 31 codes |
| sampler.offset | 0 | nominal samplers carry no mismatch |
| clock.insertion | 0 | no transistor figure yet; it only moves the sampling instant, which the CDR takes up |
| clock.clk_to_q | 17.0 ps | datasheet, development decks, tt |
| interp.phase | 3.125 ps a code | datasheet, interpolator control (the mean step) |
| noise.rms, rj.rms | 2 mV, 1 ps | the specification's assumptions for the model |

On these parameters V_DC is 99.2 mV at the summer (the lane bench measured 170.2 mV at the pad and 93.7 mV at the summer at tt on the schematic). The CTLE poles and the codes below 7 are the weakest part of the nominal file. The ctle bench, once built, gives them per corner.

## The logic bench

`signoff sim signoff/lestap.toml logic --corner tt` builds the model into `build/model/logic`, runs every case below one after another on one core, runs the reset test in Icarus and prints `name = number` figures. The row `logic` counts failed cases other than the listed misses, `logic_cases` counts cases and `logic_reset` takes `reset_unknown` from the Icarus reset test (`verif/reset_tb.sv` on `rtl/*.sv`). A failed build, a run that crashes or prints a garbled or missing figure, or a reset test without its count exits non-zero. Each case is one run of the binary with its own conditions, and each failed case prints a line naming the case and the reason.

Every case writes TAP_RATIO from the parameters (111 for the nominal file) and BOOST 5 on both stages, unless the table gives another code. The far end sends the training pattern until the logic waits for data (state 9), then PRBS7. A trained case must reach data mode with status 0, lock the PRBS checker, and count zero errors over the next 128,000 bits both in the checker and in the model's own comparison. Its pulse read-out (PULSE_H at k = -1 to 8) must lie within half a threshold step of the model's own h[k] at the mean sampling instant of the threshold sweep. A position whose level lies beyond the threshold DAC must read no crossing, and one within half a code of the DAC's end may read either.

| Case | Conditions | Passes when |
|---|---|---|
| prbs_0ppm | 0 ppm, then 64 phase steps of +-0.4 UI for the latency | trained, both residuals within +-2.5 mV |
| start_S_P | start phase S = 0, 8, .. 56 (all 64 under `make logic-all`), P = 0, +200, -200 ppm | trained; within each offset the same tap positions, and weights within 3 codes of the group's median |
| ss_hot_start_S_P | the same start phases and offsets at boost 7 on the ss_hot parameters | as start_S_P |
| vdc_120mv | summer response scaled to V_DC = 120 mV | trained |
| vdc_180mv | V_DC = 180 mV | training fails with a status code and both taps at zero |
| vdc_200mv | V_DC = 200 mV, beyond the threshold DAC's 185.8 mV | as vdc_180mv |
| window_0.45ui | the training '1' lowered until the isolated pulse's '1' window is 0.45 UI (0.46 UI on the model's 1 ps grid) | trained |
| window_0.45ui_P_near, \_far | the same at +200 and -200 ppm, the window just above the reset code (near) or just below it, so the upward scan travels about 16 codes (far) | trained |
| window_1.0ui_P | P = 0, +200, -200 ppm, the training '1' raised to 1.83 times the data's until the '1' window is 1.0 UI (1.01 UI on the 1 ps grid), so it fills the window scan | trained, both residuals within +-2.5 mV |
| window_1.2ui_P | the same with a 1.2 UI window at boost 3 ('1' raised 3.77 times); at boost 5 a 1.2 UI window needs 4.5 times, which puts the cursor beyond the threshold DAC | trained, both residuals within +-2.5 mV |
| window_2.2ui | boost 0, the '1' raised until one lobe of 2.2 UI is above zero | status 4 (wide window), taps zero |
| cursor_beyond_dac | a 1.2 UI window at boost 5 | status 7 (no cursor), taps zero |
| post_cursor_beyond_dac | boost 7, V_DC = 130 mV, which puts position 1 near -208 mV | status 11 (no post-cursor), taps zero |
| cursor_beyond_dac_ss_hot | boost 7 on `tests/cases/model_ss_hot.txt`, the parameters that the model bench wrote at ss_hot on 146d058 (schematic block runs), with the summer's gain raised until V_DC is 100 mV, about the 9.5 dB of the first stage's cut given back: the cursor at about 197 mV, beyond the DAC's 194.5 mV | status 7 (no cursor), taps zero |
| offset_L_+3sigma, \_-3sigma | nominal parameters, latch group L at +3 or -3 sigma: data (both data latches, 6.98 mV), edge (both edge latches, 6.98 mV) or error (41.65 mV) | trained, taps at the positions of prbs_0ppm, weights within 3 codes of its, threshold within 3 codes of its less the error latch's offset in codes |
| offset_L_opposite | data or edge latches, even at +6.98 mV and odd at -6.98 mV | as above |
| ss_hot | boost 7 on the ss_hot parameters, the code that the lane and model benches choose there | trained |
| ss_hot_offset_L_... | the offset cases on the ss_hot parameters at boost 7 | as the offset cases, against ss_hot |
| override_mission | after training, OVERRIDE with both weights 12 codes wrong for 64 words, then released into 30,000 words of mission mode | both residuals within +-2.5 mV |
| no_signal | no signal | status 1 (no signal), taps zero |
| no_signal_offset_error_+3sigma, \_-3sigma | no signal, the error latch at +41.65 or -41.65 mV | status 1 (no signal), taps zero |
| wrong_period | pulse every 64 UI | status 5 (period), taps zero |

The 3-sigma offsets are design figures typed into the bench, each with its source beside it: the data sampler's from the sampler bench of the CI run of c4dd9df at tt, which the edge latches share because they are the same cell, and the error sampler's from the sampler_th bench at tt (mean -3.9 mV, sigma 12.6 mV over 30 samples, so -41.65 mV at 3 sigma). An offset case compares its tap positions as a set, so taps A and B may swap names.

A case that the design fails today stays in as a listed miss, with its cause beside its name in `lestap.logic.MISSES`. It prints `MISS` with that cause and is counted in `listed_misses`, not in `failures`; a listed miss that passes prints so.

A start phase S shifts the far end's timing by S codes against the receiver, which has the same effect as starting the CDR S codes away. The logic's scan only moves upward, so the two scan directions against the pulse's drift come from the sign of the offset. The residual at a tapped position k is the model's own h[k] at the mean sampling instant of the last 256 words, plus the mean tap weight times tap.gain and the settled fraction (and the unsettled part of a tap at k - 1).

The bench prints the deserialiser latency that every case ran with (`deser_words`, which must be the same in all of them), and the failed start cases and latch offset cases on their own (`start_failures` of 48, `offset_failures` of 18). The project rows logic_deser_words (at least 2 words), logic_start and logic_offsets (none failed) hold them. The bench also prints the model's loop latency, the limit cycle, the UI simulated and the speed. The latency is taken from 64 far-end phase steps of 0.4 UI, alternately up and down: it is the first word sampled with a moved code, counted from the first word sampled after the step, where the mean code path turned to the step's direction passes half a code. The bang-bang limit cycle has runs of moves of its own, so a single step cannot give it. The limit cycle is half the spread of the data code over the last 256 words at 0 ppm.

## Results

All figures below are from the model on the nominal parameters, on the RTL of commit c3fd47b: window scan to 31 codes with the sample placed at 16 codes when the '1' fills it, the votes stopped in WINDOW (on the first early vote after a late one) and PLACE with the edge held by the codes moved over the last two 256-word blocks, lock 6 codes after the edge, and status 11 for position 1 beyond the threshold DAC.

`signoff sim signoff/lestap.toml logic --corner tt`, the bench as CI runs it (8 start phases at each offset):

| Figure | Value |
|---|---|
| cases | 45 |
| failed cases | 0 |
| reset_unknown (Icarus) | 0 |
| UI simulated | 34.1 million |
| model speed | 0.75 million UI a second, on a machine shared with other simulation jobs |
| loop latency, model included | 5 words (2 of them the model's) |
| limit cycle at 0 ppm | +-3.0 codes |
| residuals, prbs_0ppm | -0.20 and -0.58 mV |
| residuals, override_mission | -0.23 and -0.65 mV |
| bench time after the build | 48.9 s (2 min 8 s with the build) |

The six 1.0 and 1.2 UI window cases trained at 0 and +-200 ppm with both residuals within 2.5 mV, and window_2.2ui, cursor_beyond_dac and post_cursor_beyond_dac ended in statuses 4, 7 and 11 with both taps zero. vdc_180mv, a listed miss before, now ends in status 11: position 1 sits near -230 mV there, beyond the DAC, although the baseline at -180 mV is within it. The latency and limit cycle are read in prbs_0ppm, whose noise moves with the training's length; the same bench on the two commits before (83b6fb1 and 5093087) gave 4 words and +-2.5 codes, the Icarus latency test still gives 2 words for the logic, and the data-mode loop is unchanged. On 83b6fb1 one case missed: start_48_+200ppm trained (residuals -0.09 and -0.40 mV) but chose k = 4 for tap B where its group chose k = 3, with h3 and h4 read as 3.47 and 3.56 mV.

`make logic-all`, every start phase at each offset: 213 cases, 4 failed, 161 million UI in 5 min 19 s. Every start case trained, and the 4 misses are the group check: at 0 ppm start phases 2, 12 and 23 swapped taps A and B (A at k = 3, B at k = 2), and at +200 ppm start phase 49 took k = 4 for tap B. h2, h3 and h4 are close on the nominal pulse, so the order of their sizes follows the threshold sweep's sampling instant, and that instant follows the held edge. While the edge was held from wherever the limit cycle stood when LOCK ended (83b6fb1), the instant spread over about 6 codes across start phases at 0 ppm (-0.108 to +0.080 UI of the pulse's peak, 16 start phases) and the run had 15 such misses; counting the held rate over two blocks (5093087) left 7. Holding the edge from the first early vote after a late one puts 14 of 16 start phases at 0 ppm within one code (0.017 to 0.050 UI, the others at -0.014 and +0.080 UI) and 15 of 16 at +-200 ppm within 1 to 2 codes. The RTL before this change, which still voted during the scan, had one such miss in 204 cases.

### Latch offsets

`signoff sim signoff/lestap.toml logic --corner tt` on the merged tree with the window placement fix, the signal detector referenced to the summer's rest (model on the nominal and ss_hot parameters): 65 cases, 0 failures, 0 listed misses, reset_unknown 0, 49.9 million UI, bench time 29 s after the build. On the nominal parameters every offset case trains with the taps, weights and threshold of prbs_0ppm within the bench's tolerance, and the error latch's offset moves only the threshold, by the offset's worth of codes. At ss_hot boost 7 trains at k = 2 and 3, and every data, edge and error offset case keeps those taps.

Before the window placement fix and the signal detector's change (logic bench of ac42a20) three ss_hot cases were listed misses from start phase 0: the error latch at -41.65 mV ended in status 1, because the detector's fixed level of -4 codes (-25.1 mV) sat only 9.6 mV above the rest at -34.7 mV, and both edge latch cases ended in status 4, where pulse mode locked the edge 4 codes from its zero-offset point and PLACE then read two '1's. Both causes are mended (failures note, Logic).

A test builds the model on a copy of the RTL patched with `tests/cases/tap_choice_fixed_baseline.patch`, a deliberate test bug that takes every height against the fixed baseline that the sweep measures on the nominal parameters at zero offset. There prbs_0ppm still trains, but both error offset cases read PULSE_H off the model's h[k] at every position by about half the offset, so the baseline of the sweep is what cancels the error latch's offset.

On the RTL of d155fd5, which places the sample past a second '1' only in windows wider than the scan, `make logic-all` ran 214 cases (cursor_beyond_dac_ss_hot has been added since) with the same 4 misses, 161 million UI in 1 min 37 s of wall time and 1 min 36 s of CPU time.


### Start sweep on a corner's parameters

`make logic-all PARAMETERS=FILE BOOSTS="6 7" OFFSETS="0 6.98 -6.98"` runs every start phase from 0 to 63 at each boost code on a parameter file of a corner, once for each data-latch offset in mV, which is added to both data latches (CKD and CKDB; EVEN/ODD gives each its own). Each run is seeded as the boost sweep is, at 0 ppm, and must pass as a trained case above. Each boost code and offset is a group for the tap check. The run prints a line for each code and offset with the start phases trained, the range of their trained eyes, and each miss with its status. The offset of 6.98 mV is 3 sigma of a data latch in the sampler bench at tt (CI run of c4dd9df).

On the ss_hot parameter file of the model bench on 146d058 (`signoff sim signoff/lestap.toml model --corner ss_hot`, schematic block runs) the run gave the figures below. The column for 146d058 comes from the same cases on a binary of that commit's RTL, built around this model, and each of its misses ended in status 4 (wide window).

| Boost | Data latches | 146d058 trained | 146d058 start phases in status 4 | d155fd5 trained | d155fd5 trained eyes |
|---|---|---|---|---|---|
| 6 | 0 | 60 of 64 | 0, 3, 6, 30 | 64 of 64 | 90.2 to 94.5 mV |
| 6 | +6.98 mV | 63 of 64 | 3 | 64 of 64 | 90.2 to 94.2 mV |
| 6 | -6.98 mV | 52 of 64 | 0, 3, 24, 25, 28 to 30, 54, 57, 58, 60, 61 | 64 of 64 | 90.2 to 94.7 mV |
| 7 | 0 | 42 of 64 | 1 to 4, 14, 19 to 22, 27, 28, 30, 36, 43, 47, 55 to 59, 61, 63 | 64 of 64 | 97.8 to 103.5 mV |
| 7 | +6.98 mV | 46 of 64 | 2 to 6, 14, 22, 27, 28, 43, 47, 55 to 59, 61, 63 | 64 of 64 | 98.4 to 102.8 mV |
| 7 | -6.98 mV | 27 of 64 | 1 to 3, 12 to 14, 19 to 22, 24, 25, 27 to 40, 43, 44, 46, 47, 55 to 59, 61, 63 | 64 of 64 | 97.8 to 103.5 mV |

On the RTL of d155fd5 the 384 cases had no miss, group checks included (both taps at k = 2 and 3 in every run). The run took 2 min 35 s of wall time and 2 min 34 s of CPU time on one core, the build included. It is not part of CI.

The same sweep at +200 and -200 ppm (the model's `+ppm`, outside `make logic-all`, no latch offset) trained boosts 6 and 7 from all 64 start phases on d155fd5, where 146d058 ended in status 4 from 2 and 6 start phases at +200 ppm and from 3 and 6 at -200 ppm.

The later sample costs headroom at the cursor. At boost 7 from start phase 0 the cursor's level in the sweep (the baseline plus 2 h0) went from 15.8 to 18.8 threshold codes at ss_hot, from 17.6 to 19.9 at tt and from 18.0 to 18.8 at ff_cold, against the DAC's 31. On the older ss_hot parameters of 9823780 (`tests/cases/model_ss_hot.txt`, from before the first stage's gain was cut) the cursor of boost 6 already stood at 29.4 codes. There boost 6 went from 60 of 64 start phases trained (the other 4 in status 4) to status 7 (no cursor) from all 64, with the cursor at 31.3 codes, and boost 7 went from status 7 in 47 and status 4 in 17 to status 7 in all 64.

### Deserialiser latency

`make logic-all PARAMETERS=tests/cases/model_ss_hot.txt BOOSTS=7 PPMS="0 200 -200" OFFSETS="0 6.98 -6.98 6.98/-6.98"` on 43ca1db, the model's 2 words in the loop, trained boost 7 from all 64 start phases at each of the three offsets and four data-latch cases (768 cases, no miss, group checks included, 7 min 40 s of wall time on one core). The same target with `DESER_WORDS=1` and `DESER_WORDS=3`, at zero latch offset, trained all 192 cases each. The column for ded9659 comes from the same start sweep's cases on that commit's RTL around the model of cebaba8, run six at a time outside `make logic-all`:

| Far end | ded9659, 0 words | ded9659, 1 word | ded9659, 2 words | 43ca1db, 1 word | 43ca1db, 2 words | 43ca1db, 3 words |
|---|---|---|---|---|---|---|
| 0 ppm | 64 of 64 | 64 of 64 | 61 (status 4 from 1, 2, 20) | 64 | 64 | 64 |
| +200 ppm | 64 | 64 | 64 | 64 | 64 | 64 |
| -200 ppm | 64 | 61 (status 3 from 7 and 53, 4 from 55) | 9 (status 3 from the other 55) | 64 | 64 | 64 |

On the parameter files that the model benches of ded9659 wrote at tt and ff_cold (`signoff sim`, schematic block runs), the start sweep's cases on the RTL of 43ca1db, run six at a time, trained boosts 6 and 7 from all 64 start phases at 0 and +-200 ppm with the data latches at 0 and +-6.98 mV (1,152 cases a corner). At tt there was no miss. At ff_cold tap B went to k = 3 where most of its group took k = 4 in some trained runs: at boost 6 from 13 to 16 of 64 start phases at +200 ppm and none at 0 and -200 ppm, at boost 7 from 1 at +200 ppm. |h3| and |h4| lie within about 0.8 mV of each other at the sweep's instant there, and tap B takes -4 codes. The held rate from block means keeps the sweep's instant within 0.002 UI across start phases 0 to 11 at ff_cold boost 6 and +200 ppm, where the RTL of ded9659 with the same 2 words spread it from -0.094 to -0.031 UI, so the choice between k = 3 and 4 follows the heights' noise rather than the start phase.

The CI logic bench's cases, run six at a time on the RTL of 43ca1db outside the bench, passed with 1 word but one, offset_edge_-3sigma on the nominal parameters, which chose k = 4 for tap B where prbs_0ppm chose k = 3 (h3 and h4 close on the nominal pulse). With 3 words all 89 passed.

## Boost code

`python3 -m lestap.model boost FILE --start S` trains at each boost code on both stages (0 ppm) and reads the eye at the summer with the mean codes and weights, noise and RJ off, over 1,270 PRBS7 bits. A code whose training fails, or whose mean weight of either tap is 30.5 codes or more, is passed over. At 30.5 the mean rounds to the end code, so the tap spent at least half of the last 256 words at 31, where a saturated counter can't be told from one that just fits. The lane and model benches print each code's status as `boost_status_C` and the chosen code as `boost_chosen`, and the model bench prints whether each code passes the filters as `boost_passing_C`.

Runs on the RTL of c3fd47b from the lane's own start phase (`MODEL_START`, -28.8 codes), eyes in mV, with the mean tap weights of the chosen code in codes:

| Parameters | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| nominal | status 2 | status 2 | status 3 | 96.0 | 111.9 | 116.1 | 119.1 | 120.6 (-7.2, -5.0) | 7 |
| lane, tt | status 2 | 58.8 | 105.2 | 145.4 | 161.0 | 171.1 | 186.8 | 193.2 (+26.0, +3.0) | 7 |
| lane, ss_hot | status 2 | 60.1 | 98.8 | 141.7 | 166.6 | 183.0 | 193.8 | 199.5 (+24.6, +4.9) | 7 |
| lane, ff_cold | status 2 | 52.1 | 95.2 | 126.0 | 139.7 | 147.4 | 157.1 | 161.6 (+18.2, -6.6) | 7 |

From start phases 0, 16, 32 and 48 the picture is the same: boost 7 is chosen at every corner, with eyes of 186.4 to 189.9 mV at tt, 196.0 to 203.0 mV at ss_hot and 155.9 to 159.8 mV at ff_cold. No code ends in status 4 at any corner or start phase, and no chosen tap comes near full scale. Boost 0 never crosses zero (status 2), and the only other failure is boost 1 at ss_hot from start phases 32 and 48 (status 5, a 0.41 UI window). The '1' window of the training pulse is 1.07 to 1.23 UI at codes 4 to 7 at tt, 1.09 to 1.29 UI at ss_hot and 1.02 to 1.16 UI at ff_cold, so all of these codes fill the window scan. On the nominal file boost 2 (a 0.29 UI window) ends in status 3 with the 6-code lock offset, where it locked with 4 codes and ended in status 5. `python3 -m lestap.model boost FILE --start -28.8` on each lane file, which builds its own binary, printed the same codes and eyes on 5093087 as the sweep on that commit's binary.

The same files and start phase on the RTL of af98ad5 (the same model) trained boosts 1 and 2 at tt and ss_hot and 1 to 3 at ff_cold, and every code above ended in status 4, so the choice was boost 2 at 105.5 mV at tt and 100.4 mV at ss_hot, and boost 3 at 125.5 mV at ff_cold. The parameter files are those of the lane bench at each corner, from transistor runs of the schematic; the lane bench itself was not run here, so no transistor eye goes with these figures. At boost 7 tap A takes a mean of +26.0 codes at tt, 5 codes from the end of the tap DAC.


The boost sweep from every start phase from 0 to 63, on the parameter files of the model bench on 146d058 at each corner (schematic block runs), before and after the data sample was placed past the second '1' (RTL of 146d058 and d155fd5, the same model):

| Corner | Codes 1 to 5 | Boost 6 | Boost 7 |
|---|---|---|---|
| tt | 64 and 64 of 64 trained | 64 and 64 | 64 and 64 |
| ss_hot | 64 and 64 | 60 and 64 (status 4 from 4 before) | 42 and 64 (status 4 from 22 before) |
| ff_cold | 64 and 64 | 64 and 64 | 64 and 64 |

Codes 1 and 2 at every corner, and code 3 at tt and ff_cold, have windows inside the scan or read a single '1' at its first step, so their runs did not change. Above them the threshold sweep samples later. At boost 7 its mean instant across start phases went from -0.29 to -0.25 UI of the pulse's peak to -0.08 to 0.00 UI at ss_hot, from -0.24 to -0.22 UI to -0.15 to -0.02 UI at tt, and from -0.19 to -0.17 UI to -0.16 to -0.03 UI at ff_cold, which brings it nearer the data-mode instant (-0.04 UI at ss_hot from start phase 0). Every run that trained before kept its tap positions, except boost 6 at ff_cold from start phase 28, which went from k = 2 and 3 to the k = 2 and 4 of the other 63.

From the lane's own start phase (-28.8 codes) the trained figures of boost 7 moved as follows. At ss_hot the eye stayed at 102.1 mV, the mean weights went from +23.12 and +6.94 to +23.31 and +6.62 codes, and the mean data code from 57.17 to 57.08. At ff_cold the eye went from 64.8 to 64.9 mV, the weights from +14.00 and -4.00 to +14.12 and -4.12, and the code from 20.91 to 20.97. Both still choose boost 7. At tt tap A's mean weight went from +21.31 to +21.50 codes, which rounds to 22 rather than 21. The frozen model's residual at k = 2 then reads +2.04 mV against +1.10 before, beyond the 1.5 mV target, so the choice went from boost 7 (88.8 mV before) to boost 6 (83.8 mV, the same code as before within 0.1 mV). At tt boost 7 sits at that rounding step from most start phases: over all 64 it passed the boost choice's residual and full-scale filters from 23 before and 18 after, and boost 6 from all 64. At ss_hot boost 7 passed them from 42 before and 64 after, and at ff_cold from 63 before and 62 after.

## Stress run

`make model-stress` (`python3 -m lestap.model stress FILE`) trains at the temperature of the parameter file (`--reference-celsius`) with the far end +200 ppm fast, then runs 2,000,000 bits while the temperature ramps to -20 C over the first quarter and on to 110 C, both rails step down 5 % at a quarter of the run and back at three quarters, and the offset sweeps from +200 to -200 ppm, with 2 mV noise and 1 ps RJ. The stress run prints every temperature and supply coefficient that it used, its progress in sixteen steps, the model's own bit errors (the row's figure), the logic checker's count and the words in which the checker was out of lock.

Runs at commit 527477f, which trained at -20 C and ramped straight to 110 C:

| Parameter file | Bits | Errors (model) | Errors (checker) | Words out of lock | Residuals |
|---|---|---|---|---|---|
| nominal, no coefficients, so only the offset moves | 2,000,000 | 0 | 0 | 0 | -0.05, -0.54 mV |
| nominal with made-up coefficients on ctle.5.gain, summer.gain, clock.insertion and tap.gain, to exercise the path | 2,000,000 | 0 | 0 | 0 | -0.13, -0.52 mV |

Before commit 527477f a change of offset moved every symbol by its index times the change of UI, so the sweep drove a wrong phase. The first stress runs on the nominal file still reported 0 or 71 errors, depending on the seed, because the figure came from the logic's checker, which counts from each new lock. With the model counting its own errors, the same faulty sweep gave 7,792 errors from -100 ppm on. Both faults are fixed, and the runs above are made with the fixes.

The `model` bench of the sign-off configuration (`lestap.model_bench`) runs the same stress at each corner on parameters from transistor runs at that corner; its figures are in the README. The bench first trains at every boost code from the lane's start phase, as the lane bench does, and takes every code that the boost choice's filters let through (trained, both mean weights under 30.5 codes, the frozen model within 1.5 mV at both tapped positions). The lane bench makes its own parameter file, and a code near a filter's edge can pass in one bench and not in the other (boost 5 at ss_hot in the CI run of d3af916 left +1.40 mV in the model bench and +1.56 mV in the lane bench), so the lane may run a code other than the model bench's choice. The bench therefore runs the stress run and the jitter tolerance estimate at each of those codes, prints each figure with its code and offset case, and prints the worst under the row's own name, with the code as `NAME_worst_boost`. A code whose run fails leaves the row figures unprinted and the bench exits non-zero. The front end's AC at the far ends of temperature and supply runs at those codes only, so the other codes have no CTLE coefficients (the model prints them as unused).

The bench runs the stress at each passing code with the data latches at zero, at +6.98 mV, at -6.98 mV, and at +6.98 mV on the even latch and -6.98 mV on the odd, and the jitter estimate with the first three (the estimate takes one decision offset for every bit, so the opposite pair lies between its two single-sign cases). Each case prints as `NAME_boost_C_offset_L` (L one of zero, plus, minus, opposite), and the row's figure is the worst over the codes and cases, printed with `NAME_worst_boost`, `NAME_worst_offset_even_mv` and `NAME_worst_offset_odd_mv`. The taps of the jitter estimate are those trained at zero offset, which the logic bench's data offset cases leave in place.

In the model bench of ac42a20 at ss_hot (codes 3 to 7 passing) all 20 stress runs gave 0 errors in 2,000,000 bits. The jitter estimate read log10 BER -28.17 to -49.91 at zero offset and -16.39 to -37.36 with the data latches at +-6.98 mV, and the worst, -16.39, fell at boost 3 with either sign, against -28.17 at zero offset on the same parameters. The loop latency is measured afresh for each case, and it read 3 words for boost 4 at -6.98 mV where the others read 4 or 5, which is why that case read better than zero offset. The bench took 9 min 38 s and 14.7 CPU-minutes (`time -v`, two simulators on two cores of a shared machine), against 7 min 24 s for the bench of 146d058 at the same corner (from the times of its run folder's first and last files). Its ngspice decks took 765 and 745 CPU-seconds, and its stress and jitter runs 66.2 and 17.6.

## Jitter tolerance estimate

`lestap.budget` reads the bathtub from the model's linear pulse at the code, with the trained mean weights on their taps, 2 mV rms noise and 1 ps rms RJ, and the data latch's offset added to `sampler.offset` as the decision offset. The edge latches' offsets are not in the estimate: one moves the lock point in pulse mode and training, and in mission mode leaves a dead zone of about the offset over the edge's slope. It then runs 0.3 UIpp of 4 MHz sinusoidal jitter through a bang-bang loop of one code a word and averages the bathtub over the loop's phase error. The loop's lag comes from the model's `loop_latency_words`, which counts from the first word sampled after a far-end phase step to the first word sampled with a moved code. The budget's own loop, with no latency, already reads 2 on that count (the word seen and the word that its move reaches), so it takes the model's figure less 2 words. A test drives the budget's loop with a step and reads it the way the model does.

On the ss_hot parameters of the model bench of 9823780 the model's mean code path after the step was 0.42 code in word 4 and 1.31 in word 5 at boost 5, so the model prints 5 words. Before the 2 words came off, the budget ran its loop with a move 6 words after the word seen, which swung the phase by -0.316 to +0.328 UI, against 0.211 UI with the lag of 3 words. The bathtub there is open at 1e-12 from -0.352 to +0.266 UI about the pulse's peak (0.625 UI), with its least BER at -0.078 UI. The larger swing therefore crossed the early wall, and the estimate read log10 BER -7.34 where the lag of 3 words gives -106.1. The estimate changed by orders of magnitude for one word of lag at every code (boost 4: -13.9 at 5 words, -127.1 at 3), and the model's figure moves between 4 and 5 words from code to code with the noise of the 64 steps (boost 3 printed 4).

The same reading reproduces the CI run of d3af916 at the other corners on the parameter files of the model benches of 0fee299: -14.96 at tt (boost 3, 5 words) and -10.55 at ff_cold (boost 3, 4 words, least BER at -0.160 UI). With the 2 words off, those benches gave -35.56, -53.26 and -42.72 at tt, ss_hot and ff_cold as the worst over the passing codes (1 to 3, 1 to 5 and 1 to 3), each time at boost 1, whose bathtub is the narrowest (0.60 to 0.65 UI).

Each passing code costs the bench 2.5 to 4.0 CPU-seconds of stress run and 2.8 to 6.6 of jitter estimate (its training and latency run and the budget), and the far ends' AC takes a few more codes into the same two decks. At ss_hot, five codes took 162 CPU-seconds of far-end AC against 91 at one code. The benches of 0fee299 took 20.5 and 18.4 minutes at tt and ff_cold with every deck run afresh, and the ss_hot bench of 9823780 took 23.5 minutes at one code, so about 25 minutes with five.

## Waveform for the agreement row

`python3 -m lestap.model wave FILE --boost B --code C --tap-a K W --tap-b K W --first F --bits N --samples FILE --wave FILE` writes the summer over bits F to F + N - 1 of `lestap.measure.prbs7` with the codes frozen and noise and RJ off. The samples file holds, for each bit, its index, the bit sent, the summer at the data instant nearest its cursor and the decision. The waveform file holds the summer at 1 ps steps from the first bit's launch, the taps stepping clk_to_q after each CKD edge with the settling that tap.settled implies. The eye height at the data instant is printed. A known-answer test (a 100 mV rectangle, 100 GHz filters, summer gain 2 and one tap) checks every sample to 1 uV, and a second one checks that the waveform meets the samples at the sampling instants with a tap that settles 90 % and a 17 ps clock-to-Q. The launch time of the model's first bit and that of the lane's transmitter still have to be related through clock.insertion and delay.pad_to_summer from transistor runs.

## Not done

- No AMI library yet.
- The nominal CTLE poles are assumed, and clock insertion and the nominal sampler offset are zero; each latch's own offset is set per case.
- The edge latches' offsets are not in the jitter estimate, and the stress run holds them at zero.
