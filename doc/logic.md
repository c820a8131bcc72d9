# Word-clock logic

The lane's logic runs on the 156.25 MHz word clock, one 64-UI word a cycle. It recovers the sampling phase with a bang-bang CDR that drives both phase interpolators, trains the two floating DFE taps from an isolated-pulse pattern, adapts them and the error threshold by sign-sign LMS, and checks PRBS7 on the data. The top module is `lestap_logic` in `rtl/lestap_logic.sv`, with one module a file:

| Module | Function |
|---|---|
| `lestap_logic` | reset synchroniser, input registers, tap and threshold output registers, pulse read-out |
| `registers` | register file |
| `sequencer` | training states, time-outs and status |
| `cdr` | phase detector, loop filter, data and edge codes |
| `interp_control` | registered thermometer and sign controls of one interpolator |
| `pulse_tracker` | position of the training pulse's cursor in each word |
| `pulse_sweep` | threshold sweep and pulse levels |
| `tap_choice` | tap positions and starting weights |
| `lms`, `lms_counter` | sign-sign LMS of both taps and the threshold |
| `training_mean` | means over 256 words of training |
| `prbs_checker` | PRBS7 lock and error count |
| `popcount` | balanced count of ones, used by the detector, LMS, checker and sequencer |

Every flip-flop has an asynchronous reset. `rst_n` is asserted asynchronously and released through two flip-flops, so the logic leaves reset on the second clock edge after `rst_n` rises. The gearbox to the 64-bit word is not part of this logic yet.

## CDR

The phase detector looks at each transition between `data_word[i]` and `data_word[i+1]` and at `edge_word[i]` between them. An edge sample equal to the new bit means the clock is late, and the code moves down. Early and late counts are compared in each 32-bit half-word, so a word gives two votes of -1, 0 or +1. In pulse mode and in LMS training only rising transitions vote. In mission mode both do.

The training pulse gives one rising transition a word, and in pulse mode (LOCK to DATA, and FAILED) the word votes once, +1 or -1, so pulse mode moves half a code a word where data mode moves up to one. With the deserialiser's latency a move reaches the samples up to 7 words after the word that asked for it, and at a whole code a word the loop overshot its lock point by more than the codes on the early side of it (the lock offset below). In LOCK, CURSOR, SWEEP, CHOOSE and DATA the data sample sits inside the '1', just after the locked edge or in the middle of the window, so a word whose data holds no rising transition is taken as early and votes +1, unless its edge word holds a '1'. Then the edge sample is inside the '1' and the data sample has run past a narrow window, and the word votes -1. Without these votes, a loop that overshoots at 200 ppm loses the cursor while its integral keeps running the wrong way. Note that the one word in 65 that carries no pulse also votes early, which moves the lock point by a small fraction of a code.

While the data sample scans (WINDOW and PLACE), no word votes, because the edge retiming is only designed for the 16-code spacing and a scan slides the data clock against the edge clock. The votes stop in WINDOW on the first early vote after a late one, so the edge is held from the same point of its limit cycle whatever the start phase; until then the data sample stays 10 codes after the edge and its words vote as in LOCK. The edge is then held by the loop's integral path alone, and the accumulator keeps stepping with it. The integral itself is not the frequency offset, because a word moves at most one code and the excess of a vote that runs the same way as the integral is dropped. With a pulse-mode vote of a whole code a word the integral settled near 0.62 code a word at 200 ppm against the 0.41 of the offset, and held alone it moved the edge 10 to 13 codes in the first 50 to 80 words of WINDOW on the model. So when the votes stop, the integral is loaded with the rate of the code, held to the integral limit. The rate is the mean code of the last whole block of 256 words less that of the block before, divided by 256. A block's mean is formed from the codes moved since the block began, summed over its words. The loop's blocks start with LOCK, so they are the last two blocks of LOCK. The same load happens when SPACING stops the votes. Block means leave out most of the limit cycle, which the codes moved between the ends of the blocks carried. With the deserialiser's latency the limit cycle reaches about +-2.5 codes at 0 ppm, and such a count put up to 3 codes of drift into the window scan.

| Loop quantity | Value |
|---|---|
| Proportional step | 1/2 code a half-word vote |
| Integral step | 1/256 code a word for each vote |
| Integral limit | 3/4 code a word (366 ppm), above the 0.41 code a word of 200 ppm |
| Pulse-mode step | 1/2 code a word vote, one vote a word |
| Held rate | mean code of the last 256-word block less that of the block before, over 256, loaded into the integral when the votes stop |
| Accumulator | 10 fractional bits, at most one code step a word, excess dropped |
| Loop latency | 2 words |

The loop latency is counted from the clock period in which a word is on `data_word` and `edge_word` to the clock edge that changes the interpolator controls. The phase detector works on the words as they arrive and its two votes are registered at the first edge, in place of the word. The loop filter and the new codes then feed the control registers at the second edge. The deserialiser and gearbox latency comes on top (the model carries it, `doc/model.md`), and the gearbox must drive `data_word` and `edge_word` from registers because the detector's counts take most of a word. `verif/latency_tb.sv` measures the logic's part (`loop_latency_words = 2`).

Both interpolators move with the loop. The sequencer sets a spacing s, the edge code less the data code modulo 64, and one of the two codes closes any difference by one code a word in words where the loop leaves it free. We take `edge_word[i]` to be sampled s codes after `data_word[i]` for every s from 1 to 31, which gives the half UI of data mode at s = 16. The data sample then sits 32 - s codes after the edge sample that precedes it. Note that a bit's index in the word follows the recovered clock: as the code keeps moving in one direction, the sampling instants move with it continuously through the wrap from 63 to 0.

Each interpolator's controls are registered straight from `interp_controls(c)` of the code the loop moves to, so a code step turns exactly one thermometer unit on or off. Signs change only on the four steps into codes 16, 32, 48 and 0 and back. On such a step upwards the unit that empties one pair moves and that pair's sign flips on the same clock edge, and on the step back the sign returns with the unit that refills the pair. At the boundary code itself the flipped sign carries no unit.

## Training

Training starts on a rising edge of CONTROL bit 0, from any state, and runs through the states below. Every state except IDLE, MISSION and FAILED has a time-out, counted in words from its entry.

| State | Name | Action | Next | Failure |
|---|---|---|---|---|
| 0 | IDLE | after reset, loop stopped, taps zero | 1 on start | none |
| 1 | SIGNAL | edge moved to data + 26; the error threshold steps up from -31 codes, 4 words to settle and 2 to count at each, to the rest (the first code at which fewer than half the error bits read '1'), then sits SIGNAL_MARGIN codes above it for 4 words to settle and 32 to look | 2 when at least 12 of the 32 words hold a '1' and none holds more than 4; otherwise both interpolators move 16 codes and the search starts again | NO_SIGNAL after 16384 words |
| 2 | SCAN | both interpolators 2 codes later every 3 words | 3 on any '1' in the data word | NO_WINDOW after 512 words |
| 3 | LOCK | rising-edge votes, data sample 10 codes after the edge | 4 when, in a 256-word block after the first 512 words, at least 224 words hold a '1' and the votes sum to within ±64 | NO_LOCK after 4096 words |
| 4 | WINDOW | votes as in LOCK until the first early vote after a late one, then none; data steps one code later against the held edge, 4 words to settle and 8 to look at each step, while 6 of the 8 words hold the '1'; the first step at which fewer than 6 of the 8 words hold two '1's is kept | 5, with the data sample half the window after the edge, or, when the '1' is still read at 31 codes, 8 codes after the kept step, or halfway from it to 32 codes where that is earlier, and never before 16 codes | NO_WINDOW if the first step fails, WIDE_WINDOW if two '1's are held at every step, TIMEOUT after 1024 words |
| 5 | PLACE | no votes, data moves to its place, then 4 words to settle and 8 to look | 6, 12 words after arriving | WIDE_WINDOW when 6 of the 8 words hold two '1's or more, TIMEOUT after 1024 words |
| 6 | CURSOR | the first word with exactly one '1' gives the cursor, the next 64 words are checked against a 65-UI period | 7 with at most 2 words off | PERIOD with more, or with no single '1' in 256 words |
| 7 | SWEEP | threshold -31 to +31, pulse levels | 8 | TIMEOUT if one code takes 160 words, PERIOD if the cursor is lost |
| 8 | CHOOSE | waits 6 words for the registered choice, checks the levels, loads taps and threshold | 9 | NO_BASELINE, NO_CURSOR, NO_POST_CURSOR, NO_TAP |
| 9 | DATA | pulse-mode loop keeps running, waits for data | 10 after 4 words in a row with 16 or more ones | NO_DATA after 65535 words |
| 10 | SPACING | votes stopped (the integral keeps the frequency), edge moved to data + 16 | 11, 4 words after arriving | TIMEOUT after 1024 words |
| 11 | TRAIN | LMS with training mu, rising-edge votes | 12 after 4096 words, trained set | none |
| 12 | MISSION | LMS with mission mu, both edges vote | stays | none |
| 13 | FAILED | taps and threshold zero, loop keeps running with rising-edge votes at the spacing it had | 1 on start | none |

| Status | Name | Meaning |
|---|---|---|
| 0 | OK | training running or done |
| 1 | NO_SIGNAL | no training pulses stood out above the summer's rest |
| 2 | NO_WINDOW | the scan saw no '1', or the locked data sample lost it at the first step |
| 3 | NO_LOCK | the rising-edge loop did not settle |
| 4 | WIDE_WINDOW | both data samples of a clock period read the '1' (the bit after the cursor too) at every step of the scan, or with the data sample placed, so no cursor can be found |
| 5 | PERIOD | the cursor did not repeat every 65 UI, or was lost in the sweep (a '1' on the bit after it is let through) |
| 6 | NO_BASELINE | the baseline position has no 50 % crossing inside the threshold DAC |
| 7 | NO_CURSOR | the cursor has no 50 % crossing inside the threshold DAC |
| 8 | NO_TAP | a position from 2 to 5 has no 50 % crossing inside the threshold DAC |
| 9 | NO_DATA | no PRBS arrived after training |
| 10 | TIMEOUT | a state ran out of time |
| 11 | NO_POST_CURSOR | position 1 has no 50 % crossing inside the threshold DAC |

Notes on the sequence:
- The signal detector takes its threshold from the summer's own rest, because the error latch's offset is untrimmed and as large as V_DC (41.65 mV at 3 sigma at tt, against a V_DC of 31.8, 34.7 and 28.7 mV at tt, ss_hot and ff_cold on the model's parameter files of the model benches of 146d058). With a fixed threshold the offset alone decides whether the rest at -V_DC or an idle line at zero reads as signal. Between pulses at least 30 of every 32 error bits sit at rest, so the code at which half of them read '1' is the rest less the offset, within a code. SIGNAL_MARGIN codes above it the cursors read '1' and the rest and the ISI between pulses read '0', while an idle line (zero, with about 2 mV rms of noise) reads no '1' at all. The offset therefore cancels here as it does in the pulse sweep and the LMS.
- The even bits catch the cursor's peak on every other pulse only, so at most phases about half the words hold a '1', and the look asks for 12 of 32. At boost 1 a pulse sampled near half a UI from its peak on every pulse can stay under the threshold, and the first look then found 0 to 10 words with a '1' at some start phases. A failed look therefore moves both interpolators by half a UI before the next search. At boost 2 to 7 the first look found 15 to 32 words with a '1' from every start phase from 0 to 62 codes in steps of 2, and no word with more than 4, with the error latch at -45, 0 and +45 mV (model, on the ss_hot, tt and ff_cold parameter files of the model benches of 146d058, on the RTL of e65f700 less the half-UI move, which leaves the first look as it is). With the move, the boost sweep's runs trained at boost 1 to 7 from every start phase from 0 to 56 codes in steps of 8 on the same files, with the error latch at 0 and +-41.65 mV (RTL of e65f700).
- The first search and look took 114 to 295 words in `verif/signal_tb.sv` and 160 in the directed run below, depending on where the rest falls in the threshold range. A failed look adds another search. The detector reaches an offset of at least +-90 mV against a rest of -29 mV (`verif/signal_tb.sv`), well beyond the +-45 mV that the design must take.
- The scan moves about 0.67 code a word, above the 0.41 code a word of a 200 ppm offset, so the pulse is crossed in either direction of drift. Once a '1' is seen, the loop locks on rising edges with the data sample provisionally 10 codes after the edge, which gives one lock point, and the integral takes up the offset before the window is measured.
- The lock offset is a compromise. When the '1' window is a UI or more, every edge sample inside the '1' votes late, and only the FIRST_OFFSET codes before the lock point vote early. The loop approaches the lock point from the late side and overshoots it by the loop's latency times its speed, which at -200 ppm adds the offset's 0.41 code a word to the loop's own step. Beyond the early codes the lock slips a UI at a time. With 4 codes and no deserialiser latency it slipped from 7 of 16 start phases with 1.0 and 1.2 UI windows on the model, and 6 codes locked from all 16. With the deserialiser's 2 words 6 codes slipped from 55 of 64 start phases at -200 ppm at ss_hot boost 7, and 10 codes, with the half-code pulse-mode step, lock from all 64. A narrow window needs the offset inside it, with the lock point's late side then as wide as the window, because the edge-word vote above turns a data sample that has run past the '1' into a late vote. Windows below about 11 codes (0.34 UI) do not lock. The 0.45 UI window locks at +-200 ppm from every start phase of the logic bench.
- The window is measured against the locked edge, held by the loaded integral. The scan stops at 31 codes, because past 32 codes the data sample of the other half-rate slot reads the pulse, and every step then reads '1'.
- A pulse equalized to a clean eye is close to a UI wide at zero, so a window that fills the scan is normal at the higher boost codes. In a window wider than 32 codes the bit after the cursor, sampled 32 codes later, reads '1' too while the sample is early in the window. The scan therefore keeps its first step without two '1's, s, and the data sample goes to the latest of 16 codes (the data-mode spacing) and the earlier of s + 8 and 16 + s / 2 codes, which is halfway between s and the next slot's edge at 32 codes. Where the scan's first step at 10 codes already reads a single '1', s is 10 and the sample goes to 18 codes. Training ends in WIDE_WINDOW only when two '1's are read at every step up to 31 codes (a '1' of about 2 UI), or again at the placed sample.
- The placement must leave room for the held edge to drift. At 0 ppm the held rate is the change of the mean code over the last two blocks of LOCK, which still carries some of the lock's own approach. At boost 7 on the model at ss_hot the edge moved 0 to 5 codes earlier between the start of WINDOW and the end of PLACE (64 start phases). The '1' window there is 1.42 UI (45 codes), so 16 codes after the edge left the sample a few codes clear of a second '1' at best, and training ended in WIDE_WINDOW from 22 of 64 start phases, 15 of them after the edge had moved 3 to 5 codes. The sample now sits 8 codes clear of it. CURSOR and SWEEP vote again and take the edge back to its lock point, so the sweep's sampling instant keeps the offset from the held edge and spreads by 2 to 5 codes across start phases where it spread by about 1 code at 16.
- Statuses 6, 7, 8 and 11 name a pulse level that the threshold DAC can't reach (beyond ±31 codes), at the baseline, the cursor, a tap position or position 1. Position 1 is untapped, but its level enters the starting threshold.
- Taps and threshold start from the pulse response in CHOOSE and are applied from then on. The 16-code spacing is restored only once data has arrived, so the pulse-mode loop holds the phase while it waits.
- A rising edge of start clears the status, the trained flag, the taps, the pulse levels and the means. A failure clears only the taps and the threshold, so the pulse levels can still be read.

## Pulse response

The tracker follows the cursor (the data '1' of each pulse) from word to word. Its index moves up by one each word and skips one word in 65. A word that misses the expected '1' or carries another '1' is a mismatch, except for a '1' on the bit right after the cursor. Where the '1' window is over a UI wide, the early end of the limit cycle puts that bit above zero now and then, and the period is still right. The error sampler sees even bits only, so each position relative to the cursor is seen on every other pulse. At each threshold code the sweep waits 4 words and then counts until each position has 32 observations, which takes about 64 pulses. Positions -1 to 8 and a baseline position 32 UI after the cursor are counted.

Because each code has exactly 32 observations of each position, the number of '1's over the whole sweep is 32 times the sum of the fractions above each code. For a spread that is symmetric about the level (noise), the 50 % point is then -31.5 + total / 32 codes. We use this as the level, since it resolves 1/32 code where the first code under 50 % resolves one. A position has a crossing when its fraction is at least 50 % at -31 and falls under 50 % at a later code. Then h[k] = (level[k] - baseline) / 2.

The sweep takes 63 codes of about 70 words, some 4400 words (28 µs).

## Tap choice

A position k from 2 to 5 is a candidate when 2 |h[k]| / threshold_step > REFERENCE. Tap A takes the candidate with the largest |h[k]| and tap B the next, with ties going to the lower k. The choice is computed in registered steps (heights, sizes, positions, two halves of the product, weights) and is ready 6 words after the sweep ends. A tap without a candidate keeps weight zero and is not adapted. The starting weight is w = -h[k] / tap_gain, rounded and held to ±31 codes, which is -h[k] in threshold codes times the ratio threshold_step / tap_gain. TAP_RATIO holds that ratio times 16, and its reset value of 94 stands for 5.0 mV / 0.85 mV. The starting threshold is h[-1] + h[0] + h[1], the expected summer level for the LMS pattern below.

## LMS

Each error bit `error_word[j]` belongs to data bit n = 2j. It updates the taps and the threshold only when d[n-1], d[n] and d[n+1] are all '1', so the ISI of the untapped positions ±1 is the same in every update. An error bit of 1 means the summer was above the threshold. With a[m] = +1 for a decided '1' and -1 for a '0', and sgn(err) = +1 when the summer was below the threshold:

- tap weight: w += mu · sgn(err) · a[n-k]
- threshold: t -= mu · sgn(err)

The updates of one word are summed (-32 to +32) and added at once. The marks, the sums and the shifted steps are registered in turn, so a counter moves on the fifth clock edge after its error bits arrive, which is of no consequence at these step sizes. Each counter has 15 fractional bits and saturates at ±31 codes, and its code is the counter rounded to the nearest integer. MU gives the step as a right shift, 2^-mu code an update: training mu in [3:0] (reset 6) and mission mu in [7:4] (reset 10). CONTROL bit 1 (hold) freezes all three counters. While CONTROL bit 2 (override) is set, the counters are loaded with the OVERRIDE values and positions every word, the sequencer goes to MISSION, and on release the LMS continues from those values with mission mu.

## Means for the transistor lane

During TRAIN the data code, both weights and the threshold are summed over blocks of 256 words that start with the state, and each register is written at the end of its block. TRAIN lasts a whole number of blocks, so after training the registers hold the means over the last 256 words of training, and they keep them until the next start. The code wraps at 64, so its mean is formed from offsets to the first code of the block and read modulo 64. Under a frequency offset the code keeps moving (0.41 code a word at 200 ppm), and the mean is then the code near the middle of the last block.

## PRBS7 checker

Unlocked, each bit is predicted from the received bits 6 and 7 UI before it (x^7 + x^6 + 1). Four error-free, non-zero words in a row lock the checker, which then runs its own generator, so every wrong bit counts once. The mismatches are registered and counted a word later, and the lock and count act on them a word after that. PRBS_ERRORS counts wrong bits from the lock on and saturates at 65535. Four words in a row with more than 8 errors drop the lock.

## Registers

| Addr | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 | [0] start, [1] hold, [2] override |
| 1 | BOOST | rw | 0x3F | [2:0] stage 1, [5:3] stage 2 |
| 2 | REFERENCE | rw | 0 | [4:0] tap choice reference, threshold codes |
| 3 | MU | rw | 0xA6 | [3:0] training mu, [7:4] mission mu |
| 4 | OVERRIDE_A | rw | 0 | [1:0] k - 2, [13:8] signed weight |
| 5 | OVERRIDE_B | rw | 0x0001 | as OVERRIDE_A |
| 6 | OVERRIDE_TH | rw | 0 | [5:0] signed threshold code |
| 7 | TAP_RATIO | rw | 94 | [7:0] threshold_step / tap_gain x 16, unsigned |
| 8 | STATUS | ro | 0 | [3:0] state, [7:4] status, [8] PRBS lock, [9] trained |
| 9 | PRBS_ERRORS | ro | 0 | wrong bits since lock, saturating |
| A | MEAN_CODE | ro | 0 | [11:0] mean data code x 64 |
| B | MEAN_TAP_A | ro | 0 | [13:12] k - 2, [11:0] signed mean weight x 16 |
| C | MEAN_TAP_B | ro | 0 | as MEAN_TAP_A |
| D | MEAN_THRESHOLD | ro | 0 | signed mean threshold code x 16 |
| E | PULSE_H | ro | see below | [15] crossing found, [11:0] signed |
| F | PULSE_SELECT | rw | 0 | [3:0] read-out index |

PULSE_H reads 2 h[k] in threshold codes x 32 (so h[k] x 64) for PULSE_SELECT 0 to 8 (position k) and 15 (position -1), and the baseline level in threshold codes x 32 for 9. Indices 10 to 14 read zero. After reset and after each start, the heights read zero and the baseline reads -31.5 codes (0x0C10) until a sweep has run. The trained flag is set at the end of TRAIN, when the means are final. Writes to bits that no field uses are dropped.

## Parameters

| Parameter | Default | Use |
|---|---|---|
| SIGNAL_WORDS | 16384 | time-out of SIGNAL |
| DATA_WORDS | 65535 | time-out of DATA |
| TRAIN_WORDS | 4096 | length of TRAIN, a multiple of 256 |
| SIGNAL_MARGIN | 4 | codes of the signal threshold above the summer's rest |

A bench may shorten the two waits. The rest of the timing is fixed in the sequencer.

## Timing

Words spent in each state in the directed run at 0 ppm below (`+words=14000`, on the RTL of 43ca1db), with PRBS sent 40 words after the logic reached DATA:

| State | Words |
|---|---|
| SIGNAL | 156 |
| SCAN | 1 |
| LOCK | 768 |
| WINDOW | 92 |
| PLACE | 21 |
| CURSOR | 65 |
| SWEEP | 4411 |
| CHOOSE | 7 |
| DATA | 46 |
| SPACING | 14 |
| TRAIN | 4096 |
| start to MISSION | 9677 (619,328 UI) |

## Checks

| Check | Command | Result |
|---|---|---|
| Lint | `verilator --lint-only -Wall rtl/*.sv --top-module lestap_logic` | no warnings |
| Reset | `iverilog -g2012 rtl/*.sv verif/reset_tb.sv`, then `vvp` | `reset_unknown = 0` |
| Loop latency | `iverilog -g2012 rtl/*.sv verif/latency_tb.sv`, then `vvp` | `loop_latency_words = 2` |
| Signal detector | `iverilog -g2012 rtl/popcount.sv rtl/sequencer.sv verif/signal_tb.sv`, then `vvp` (run by `make test`) | pulses on a -29 mV rest reach SCAN, and an idle line ends in NO_SIGNAL at the 2048-word time-out, with the error latch at each of -90 to +90 mV, as listed in `tests/test_logic.py` |
| Data placement | `iverilog -g2012 rtl/popcount.sv rtl/sequencer.sv verif/window_tb.sv`, then `vvp` (run by `make test`) | the placed offset, state and status for '1' windows of 20 to 70 codes, as listed in `tests/test_logic.py` |
| PRBS checker | `iverilog -g2012 rtl/popcount.sv rtl/prbs_checker.sv verif/prbs_tb.sv`, then `vvp` | `prbs_failures = 0` |
| Synthesis | `yosys -p "read_slang rtl/*.sv --top lestap_logic; synth -top lestap_logic; stat"` | 14823 cells, 1519 of them flip-flops, no latches (43ca1db, the held rate from block means; 14490 and 1482 on e65f700, the signal detector referenced to the rest; 14364 and 1469 on d155fd5, 14240 and 1460 on 146d058, 14065 and 1460 on c3fd47b) |
| Mapped estimate | the same, then `dfflibmap` and `abc -D 6080` with `buffer`, `upsize`, `dnsize` on `sg13g2_stdcell_slow_1p08V_125C.lib` | 14551 cells, 188,649 µm², longest path 5.76 ns against 6.08 ns |

The reset test holds every input at zero, asserts `rst_n` for three clocks, and counts the output bits that are x or z once in reset and at each of 200 clocks after release, while `reg_addr` steps through every address. The mapped estimate was not repeated in its recorded form after the held rate and the hold in WINDOW were added, nor after the placement past the second '1', the signal detector referenced to the rest or the held rate from block means. With the script `+strash;scorr;ifraig;retime,{D};strash;dch,-f;map,-p,-M,1,{D},-f;topo;dnsize;buffer,-p;upsize,{D};dnsize,{D};stime,-p` it gave 14645 cells, 206,366 µm² and 5.97 ns on c3fd47b against 14373 cells, 201,726 µm² and 6.00 ns on the RTL before this change, so the change costs about 2 % of area and no delay. The mapped estimate is ABC's delay without wires, clock tree or the flow's own sizing, so it only says that no path is far over a word. The routed slack comes from the OpenROAD flow, which was not run here.

`verif/training_tb.sv` is a directed run of the whole sequence in Icarus on a channel of its own. It evaluates the summer only at the sampling instants, from a made-up pulse (main lobe, a long tail and echoes near 2.7 and 4.0 UI) that stays above zero for 0.45 UI on a baseline of about -69 mV, with 2 mV rms noise on every sample. It sends PRBS7 40 words after the logic reaches DATA, decodes the interpolator controls back into codes, and counts steps that move more than one thermometer unit. It is not the lane model, and its figures say nothing about the lane. Each run below took 3 to 4 CPU-minutes (8 on a loaded machine). The first row is from the RTL of 43ca1db, the last from that of e65f700, the signal detector referenced to the rest. The directed run has no deserialiser latency. On the RTL of e65f700 the first row reached MISSION at word 9746, with -7.50 at k = 2, -7.63 at k = 3 and a threshold of 9.88, the '1' lost 16 codes after the edge and the sample placed at 8. On the RTL of c3fd47b the first row reached MISSION at word 9609, with -7.75 at k = 2, -7.81 at k = 3 and a threshold of 9.81, and the RTL of d155fd5 gave the same figures (its 0.45 UI window never reaches the placement past a second '1'). The other rows were run on the RTL before the edge was held in WINDOW and the lock offset went from 4 to 6 codes, and have not been rerun:

| Plusargs | End | Taps (mean over the last 256 words of training) | Threshold | '1' lost, data placed | PRBS |
|---|---|---|---|---|---|
| `+words=14000` | MISSION at word 9677 | k = 3 -7.75, k = 2 -7.63 | 9.88 | 14 or 15 codes after the edge, 7 | locked, 0 errors |
| `+ppm=200 +delay=0.3 +seed=2` | MISSION at word 9625 | k = 3 -7.56, k = 2 -7.88 | 9.88 | 14, 7 | locked, 0 errors |
| `+ppm=-200 +delay=0.7 +seed=3` | MISSION at word 9625 | k = 3 -7.75, k = 2 -7.56 | 9.94 | 14, 7 | locked, 0 errors |
| `+ppm=200 +delay=0.5 +seed=6` | MISSION at word 9624 | k = 3 -7.81, k = 2 -7.75 | 9.88 | 14, 7 | locked, 0 errors |
| `+ppm=-200 +delay=0.5 +seed=7` | MISSION at word 9617 | k = 3 -7.75, k = 2 -7.63 | 9.81 | 14, 7 | locked, 0 errors |
| `+delay=0.5 +seed=8` (16 words of SCAN) | MISSION at word 9600 | k = 3 -7.63, k = 2 -7.69 | 9.88 | 12, 6 | locked, 0 errors |
| `+gain=2.8 +words=6000 +seed=4` (V_DC about 190 mV) | FAILED, NO_BASELINE at word 5461 | zero | zero | 14, 7 | none sent |
| `+gain=0 +words=17000 +seed=5` (no signal) | FAILED, NO_SIGNAL at word 16385 | zero | zero | none | none sent |

The pulse's own -h[k] / tap_gain at its peak is -7.5 at k = 2 and -8.5 at k = 3. In the first row the '1' was first lost 14 or 15 codes after the edge, against the pulse's 14.4 codes of '1' (0.45 UI) (16 codes on e65f700), and on c3fd47b the held edge code did not move during the scan. In the 0 ppm run PULSE_H read 2 h[0] = 15.69 codes against 16.0 at the pulse's peak, and a baseline of -13.84 codes (-69.2 mV) against the pulse's V_DC of about 70 mV (15.84 and -13.84 codes on e65f700, 15.66 and -13.75 on c3fd47b). In every run the interpolator controls moved at most one thermometer unit a word.
