# Crossed corners

The three corners of the sign-off pair slow transistors with slow passives, heat and low rails (ss_hot), and fast transistors with fast passives, cold and high rails (ff_cold). The specification allows more than that: both rails at +-5 %, -20 to 110 C, and process and passives each at either end. We run the shortest bench of every block once at six of the crossings that these ranges allow and that the sign-off corners leave out. These runs are not part of CI. `make crossed` makes them, and every figure below comes from it, on the schematic (transistor netlists with estimated wire loads), simulated in ngspice.

## Corners

| Corner | MOS, HBT | Resistors, capacitors | Temperature | vdd / vcc |
|---|---|---|---|---|
| ss_cold | ss, wcs | wcs | -20 C | 1.14 / 2.375 V |
| ff_hot_low | ff, bcs | bcs | 110 C | 1.14 / 2.375 V |
| ss_bcs_hot | ss, wcs | bcs | 110 C | 1.14 / 2.375 V |
| ff_wcs_cold | ff, bcs | wcs | -20 C | 1.26 / 2.625 V |
| ss_bcs_cold | ss, wcs | bcs | -20 C | 1.14 / 2.375 V |
| ss_cold_high | ss, wcs | wcs | -20 C | 1.26 / 2.625 V |

We chose them as follows:
- ss_cold puts slow devices at low rails where every npn needs its largest Vbe, about 0.2 V more than at 110 C. Stacked CML on 2.375 V loses that much headroom, and the sg13_lv mirrors need their largest gate voltage on 1.14 V.
- ff_hot_low puts fast devices at the low rails and at 110 C, where leakage is largest, with the smallest resistors (bcs), so CML swings and DAC full scales are smallest for a given current.
- ss_bcs_hot takes the slow transistors with the fast passives. We put it at 110 C and the low rails, because that is where the slow transistors are slowest and their tails have least headroom, while the bcs loads (rppd 234 against 286 ohm/sq at wcs) give the smallest swing and the smallest tap and threshold full scale. Settling, interpolator steps and the DAC ranges should all be at their worst here.
- ff_wcs_cold takes the fast transistors with the slow passives. We put it at -20 C and the high rails, because the wcs loads give the largest swing for the largest currents, and ff_cold, which is also cold and high, gives the largest npn13G2 Vce and sg13_lv voltage of the sign-off corners. The stress rows (1.6 V Vce, 1.32 V on sg13_lv) have the least margin of the block rows at ff_cold, and speed is not at risk with fast transistors.
- ss_bcs_cold was added after the first runs. The tap DAC full scale met its 23 mV at ss_bcs_hot by only 0.03 mV, and ss_cold gave a 2.5 % smaller full scale than ss_hot, so the same passives cold can bind.
- ss_cold_high was added after ss_cold missed the Vce row on the error sampler's clock follower, whose tails see a collector voltage that we expected to rise with vcc. It did not (see below), so ss_cold stays the worse of the two.

ff_hot_high (ff with bcs passives, 110 C, 1.26 / 2.625 V) is not run by `make crossed`, and there, in a whole-lane run with PRBS, a tail npn13G2 of the 2.5 GHz divider's clock follower (xlane.xdiv5.xclock) stays above the kit's 1.6 V Vce rating after power-up.

Return loss binds at the sign-off corners themselves. The termination is rsil, whose sheet resistance and positive temperature coefficient add at ss_hot (wcs and hot, 11.08 dB) and at ff_cold (bcs and cold, 11.40 dB), and partly cancel at every crossing here.

## How the runs are made

Each simulation must see exactly what the sign-off tool would give it, with only the corner changed. For every bench, `tools/crossed_corners.py` starts `signoff sim signoff/lestap.toml BENCH --corner ss_hot --samples 0` into `build/crossed/template/`, keeps the run folder and the environment that the tool starts the simulation with, and stops the tool and that simulation as soon as it has started. In a copy of that folder for each corner it then changes only the corner's lines:
- the `.lib` sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and cornerDIO (the high-voltage MOS and the diodes follow the transistor process, as in the tool's own headers);
- `.temp`, and every `.param vdd` and `.param vcc`;
- the title line.

For the deck benches this is the tool's `run.sp`, for the op command bench it is `header.spice`, and the command runs with the template's environment, where SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _RES, _CAP, _HBT and _VCC are set to the corner and the paths point at the new folder. Each run has a folder of its own (`build/crossed/CORNER/BENCH`), which also holds `signoff.env`, the exact settings and command. At most two simulations run at once (`-j`). As a check, the rl deck rewritten back to ss_hot was byte for byte the tool's own and gave the same 11.0753 dB, and the op bench rewritten back to ss_hot gave 1.570 V and 1.144 V, the figures of the tool's own ss_hot run in the project's results table.

Every `name = number` line of a run's log is read. Each figure is held against the limit of the specification's row that names it, and the bias bench against the project's two bias rows. Rows restricted to the typical corner are not applied. The rows measured over mismatch samples (sampler offset, tap monotonicity, the interpolator's mismatch rows) are held here by the nominal run, without samples. Where a bench prints a figure more than once, the value with the least margin is judged. A row fails when its figure is missing, when a line that names a judged figure holds no number, when the run exits non-zero or stops in the simulator, or when it runs more than twice the bench's minutes.

```
make crossed                                   # every bench at every crossed corner
make crossed BENCHES="taps interp" CORNERS=ss_cold
```

A corner takes about 14 minutes on two cores, most of it in the op bench (8 to 9 minutes) and the taps bench (4 to 5 minutes). The table is written to `build/crossed/table.md` and `build/crossed/values.csv`, and the command exits non-zero on any miss. `tools/crossed_corners.py --judge` judges finished run folders again without simulating.

## Results

The figures are from `tools/crossed_corners.py` (`make crossed`) on the schematic (ngspice 45 with the kit's models), at the blocks of commit 3722036. A figure in bold fails its row, and "none" means the bench printed no figure.

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| rl | return_loss | at least 10 dB | 12.88 | 13.00 | 12.71 | 13.15 | 11.26 | 12.91 |
| sampler | sampler_offset | -10 to 10 mV | -0.0006 | +0.0006 | +0.0006 | +0.0006 | +0.0006 | -0.0116 |
| thdac | threshold_range | at least 155 mV | 189.5 | 181.6 | 171.6 | 196.7 | 167.0 | **192.3** |
| thdac | threshold_step | at most 10 mV | 6.14 | 5.97 | 5.62 | 6.35 | 5.41 | **6.27** |
| tapdac | tap_range | at least 23 mV | 26.39 | 25.64 | 23.03 | 30.95 | **22.58** | 28.33 |
| tapdac | tap_step | at most 1.5 mV | 0.86 | 0.84 | 0.75 | 1.01 | 0.74 | 0.92 |
| tapdac | tap_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias | bias_settling (project row) | at most 8 ns | 6.36 | 5.68 | 5.96 | 6.14 | 6.39 | 5.42 |
| bias | bias_stress (project row) | at most 1.32 V | 1.164 | 1.153 | 1.160 | 1.282 | 1.164 | 1.288 |
| taps | tap_settling | at least 90 % | 96.5 | **none** | **none** | 95.8 | 96.5 | 96.3 |
| interp | interp_data_step | at most 6.25 ps | 3.43 | 3.93 | 3.77 | 3.62 | 3.79 | 3.41 |
| interp | interp_data_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| interp | interp_edge_step | at most 6.25 ps | 3.48 | 3.88 | 3.78 | 3.48 | 3.91 | 3.45 |
| interp | interp_edge_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| op | vce | at most 1.6 V | **1.891** | 1.440 | 1.519 | 1.594 | 1.518 | **1.759** |
| op | lv_stress | at most 1.32 V | 1.148 | 1.141 | 1.144 | 1.261 | 1.148 | 1.267 |

The sampler figure is the nominal offset of a symmetric circuit, so it shows only that the bench runs at these corners. The mismatch row is judged by the sign-off at the typical corner.

The op bench also prints the smallest tail Vce, which has no row. It is -0.100 V at ss_cold and -0.104 V at ss_bcs_cold, both in the edge interpolator (xlane.xclocks.xpie.xu0.xqqn), and 0.046 to 0.175 V at the other crossed corners.

The ctle_stage, tap_mux and phase_interp blocks are being reworked, so the taps, interp and op figures hold for the blocks of commit 3722036 only. They must be remade with `make crossed BENCHES="taps interp op"` once those blocks change.

## Misses

Four rows fail at a crossed corner:
- Vce (op) at ss_cold: 1.891 V against 1.6 V. Four npn13G2 exceed 1.6 V. Both tails of the error sampler's clock follower (xlane.xserr.xfol.xtp and xtn) reach 1.891 V and never fall below 1.15 V over the run, and one device in each interpolator (xlane.xclocks.xpid and xpie, collector camp, emitter ea) reaches 1.606 V. The same follower tails are the worst npn at every crossed corner, and at ff_wcs_cold they are 6 mV inside the limit. At ss_cold_high they reach 1.759 V, and with bcs passives at the temperature and rails of ss_cold (ss_bcs_cold) 1.518 V, so it is largest with the slow npn, the wcs resistors, the cold and the low rails together. The cause in the circuit has not been looked for yet.
- Tap DAC full scale (tapdac) at ss_bcs_cold: 22.58 mV against 23 mV, and 23.03 mV at ss_bcs_hot. The summer's loads are rppd, which bcs puts at 234 ohm/sq against 260 typical, and the tap current is smallest with slow transistors and cold. The sign-off corners do not reach it, because ss_hot has wcs loads and ff_cold has fast transistors.
- Tap settling (taps) at ff_hot_low and ss_bcs_hot: no figure. The bench's reference transient stops at 20.2 ns with a time step too small in xmuxb.xc3.xt, the tail npn of a tap mux cell, after ngspice reports a NaN from the npn13G2 temperature limiter. This is the failure already listed for ff_cold. It appears with bcs passives at ff_cold, ff_hot_low and ss_bcs_hot, but not at ss_bcs_cold, and the bench runs at every corner with wcs passives.
- Threshold DAC (thdac) at ss_cold_high: the run is void, because one operating point of the threshold search between codes -5 and -4 failed ("Transient op failed, timestep too small") before the search went on. The figures that it printed (192.3 mV and 6.27 mV) would meet their rows, but a run with a simulator error counts as failed.

Every other figure meets its row at every crossed corner. The tightest are the tap DAC full scale at ss_bcs_hot (0.03 mV inside), Vce at ff_wcs_cold (6 mV inside) and the threshold DAC full scale at ss_bcs_cold (12 mV inside).

## Mends of the Vce and tap DAC misses

Two of the misses are mended in the blocks themselves, the error sampler (commit 1f1cd5e) and the tap DAC in the summer (commit 178e4ed). The other blocks are as at commit 3722036.

### Error sampler start-up

The clock follower in sampler_th was not starved by its own sizing. Every tail of the block hangs on its bias line, which carries the 0.6 pF decoupling cap, the 0.6 pF of the filtered DAC line and the bases of about a hundred devices. In the lane the bias cell's 200 uA charges it at about 0.1 V/ns once the cell has started, and at ss_cold the cell starts about 6.7 ns into the run (about 5 ns at tt). The line must reach 0.97 V at -20 C. At 11 ns, where the op bench starts taking extremes, the reference diode of the block carried less than 1 % of its current, so the follower tails were nearly off and their collectors sat at the clock level less a small Vbe. The line was still rising at 14 ns, at the end of the run, and at tt it was still about 8 % short of its current at 14 ns. The data samplers have no cap on their bias lines and were settled by about 8.5 ns at ss_cold.

We found this by reading the nodes of the ss_cold op deck, run again with the follower, bias and clock nodes written out and with 0 V sources in series with the bias pins of the error sampler, a data sampler and the data interpolator. A deck of sampler_th alone, with a 200 uA step at 6.7 ns, gave the same picture. These decks are not part of the project.

A start-up follower now takes its base from the block's cascode bias (vcas, two Vbe above vss) and its emitter onto the bias line. It charges the line before the bias cell starts, to within the 114 mV of the reference's degeneration, and that margin keeps it off afterwards. On the block alone it adds 1.3 % to the line current at ss_hot and 3.1 % at ff_hot_low, and less than 0.1 % at -20 C. Its collector is on vdd. With the collector on vcc the device itself was the worst npn at tt, at 1.598 V.

### Tap DAC unit current

The reference diode of each tap DAC now has eight half units in place of nine, so every half unit carries 12.5 uA in place of 11.1 uA, and the full scale and step both grow by 12 %. With eight mismatch samples at tt the full scale spreads from 28.40 to 32.53 mV (sigma 1.22 mV), so the new 25.27 mV at ss_bcs_cold is about two sigma above the row. The largest step under mismatch is 1.127 mV at tt, and 1.127 mV nominal at ff_wcs_cold, both well inside 1.5 mV.

### Figures after the mends

Every figure is from the schematic in ngspice 45. The op and thdac figures are at commit 1f1cd5e, which holds both changes, and the tapdac figures at commit 178e4ed, whose summer is the same. The locked corners come from `signoff sim signoff/lestap.toml BENCH --corner CORNER`, the crossed corners from `tools/crossed_corners.py` (`make crossed`) with one bench at a time.

| Bench | Row | Corner | Before | After |
|---|---|---|---|---|
| op | vce | tt | 1.548 | 1.469 |
| op | vce | ss_hot | 1.570 | 1.411 |
| op | vce | ff_cold | 1.575 | 1.565 |
| op | vce | ss_cold | **1.891** | **1.606** |
| op | vce | ss_cold_high | **1.759** | **1.601** |
| op | vce | ss_bcs_cold | 1.518 | 1.423 |
| op | vce | ff_wcs_cold | 1.594 | 1.532 |
| op | lv_stress | tt / ss_hot / ff_cold | 1.201 / 1.144 / 1.261 | 1.201 / 1.144 / 1.261 |
| op | lv_stress | ss_cold / ss_cold_high / ss_bcs_cold / ff_wcs_cold | 1.148 / 1.267 / 1.148 / 1.261 | 1.148 / 1.267 / 1.148 / 1.261 |
| tapdac | tap_range | tt / ss_hot / ff_cold | 26.9 / 27.1 / 26.5 | 30.06 / 30.20 / 29.60 |
| tapdac | tap_range | ss_bcs_cold / ss_bcs_hot | **22.58** / 23.03 | 25.27 / 25.71 |
| tapdac | tap_step | tt / ss_hot / ff_cold | 0.88 / 0.88 / 0.86 | 0.98 / 0.98 / 0.96 |
| tapdac | tap_step | ff_wcs_cold (largest) | 1.01 | 1.127 |
| tapdac | tap_monotonic | every corner, and 8 samples at tt, ss_hot and ff_cold | 0 | 0 |
| thdac | threshold_range | tt / ss_hot / ff_cold | 185.8 / 194.4 / 173.3 | 186.9 / 196.3 / 174.2 |
| thdac | threshold_step | tt / ss_hot / ff_cold | 6.0 / 6.4 / 5.6 | 6.05 / 6.43 / 5.62 |

The figures before the mends at the locked corners are those of the project's results table. The worst npn at the locked corners is now a demux clock tail. The error sampler's follower tails reach 1.454 V at tt, 1.384 V at ss_hot, 1.555 V at ff_cold, 1.276 V at ss_cold, 1.520 V at ss_cold_high, 1.310 V at ss_bcs_cold and 1.522 V at ff_wcs_cold. The tapdac figures at the other crossed corners are 29.54 mV and 0.96 mV at ss_cold, 28.61 and 0.93 at ff_hot_low, 34.58 and 1.127 at ff_wcs_cold, and 31.68 and 1.03 at ss_cold_high.

### Still open

The vce row still fails at ss_cold (1.606 V) and ss_cold_high (1.601 V), now in the interpolators (xlane.xclocks.xpid and xpie, the limiter preamp tail xqam and the limiter tail xqlim). The cause is the same. The interpolator's bias line carries a 1 pF cap, and at ss_cold it was at 0.77 V at 11 ns and 0.92 V at 14 ns, with xqam's collector coming down from 1.91 V at 10 ns to 1.61 V at 11 ns. The interpolator is being reworked, so it has not been changed here.

The taps bench at tt now stops with a time step too small in xmuxb.xc3.xt, the tap mux tail of the failure already listed for ff_cold, at 23.0 ns in its first transient (`signoff sim signoff/lestap.toml taps --corner tt`). The same deck with the blocks before the mends runs past that point and gives 97.8 to 97.9 % at k = 2 and 96.2 to 98.2 % at k = 3 before we stopped it. With only the tap DAC change it stops at 23.0 ns, and with only the error sampler change at 24.6 ns, so either change trips it, and the stall is in the tap mux, which is also being reworked.

## Tap mux rework

The tap mux now keeps every cell's tail on and steers a deselected cell's current into vcc through a dummy npn (see the failures note), and the taps bench carries a node shunt, trtol 1 and reltol 1e-4. With that cell, at the blocks of commit 497b6d7 (before the two mends above), the taps bench runs at every corner it was tried at:

| Corner | min_settled_pct | Run |
|---|---|---|
| tt | 96.87 | `signoff sim signoff/lestap.toml taps --corner tt` |
| ss_hot | 97.40 | `signoff sim signoff/lestap.toml taps --corner ss_hot` |
| ff_cold | 97.32 | `signoff sim signoff/lestap.toml taps --corner ff_cold` |
| ff_hot_low | 97.96 | `make crossed BENCHES="taps" CORNERS="ff_hot_low"` |
| ss_bcs_hot | 97.65 | `make crossed BENCHES="taps" CORNERS="ss_bcs_hot"` |

The three changes (tap mux, error sampler start-up, tap DAC current) have not yet been run together at the crossed corners. The locked corners of the sign-off run them together in CI.

## Error sampler start-up taken out

The first sign-off run with all three changes found the error sampler's output stuck below zero in the lane at every corner, so the lane bench could not read the error stream's retiming window and stopped. The lane runs made before the start-up follower was added had the error output toggling with the same threshold codes. The follower was taken out again, and the error sampler is as at commit 3722036. The Vce miss at ss_cold (1.891 V) and ss_cold_high (1.759 V) is therefore open again, and listed in the pending list. A start-up path for the error sampler's bias line that leaves the latch alone, or a smaller decoupling cap on that line, is the next attempt.

## The merged blocks at the crossed corners

`tools/crossed_corners.py --benches "taps tapdac op" -j 8` and `--benches thdac --corners "ss_cold_high ss_cold"` on commit 2d0fa95, which holds the tap mux rework, the 12.5 uA tap DAC half units and the error sampler as at commit 3722036, and the op bench's single power-up with a boost write (extremes read before the write and from 1 ns after it). Schematic, ngspice 45. A figure in bold fails its row.

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| tapdac | tap_range | at least 23 mV | 29.54 | 28.61 | 25.71 | 34.58 | 25.27 | 31.68 |
| tapdac | tap_step | at most 1.5 mV | 0.96 | 0.93 | 0.84 | 1.13 | 0.82 | 1.03 |
| tapdac | tap_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| taps | tap_settling | at least 90 % | 96.33 | 97.90 | 97.54 | 96.58 | 96.65 | 96.21 |
| op | vce | at most 1.6 V | **1.891** | 1.440 | 1.515 | 1.596 | 1.493 | **1.746** |
| op | lv_stress | at most 1.32 V | 1.148 | 1.142 | 1.144 | 1.262 | 1.148 | 1.267 |
| thdac | threshold_range, threshold_step | at least 155 mV, at most 10 mV | 189.5, 6.14 | | | | | **void** (192.3, 6.27) |

The taps bench now runs at every crossed corner, where ff_hot_low and ss_bcs_hot printed no figure at commit 3722036, and the tap DAC meets its range at ss_bcs_cold (25.27 mV against 22.58 mV before the unit current change). The vce row still fails at ss_cold and ss_cold_high in the error sampler's clock follower tails (xlane.xserr.xfol.xtp.xq, and .xtn at ss_bcs_cold, where it passes), as listed. At ss_cold_high one operating point of the threshold search still fails with a time step too small, so that run is void; the figures it printed before stopping meet the rows. The op bench at ff_wcs_cold has 4 mV of margin. The six corners took 19 minutes on 8 cores.

## The taps bench in one power-up

The taps bench now powers up once and runs its five cases (tap a at zero, then at positions 2 to 5) as 5 ns segments of one transient, in place of five power-ups. `make crossed BENCHES="taps"` on commit dcd4e82, two runs at once, schematic:

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| taps | tap_settling | at least 90 % | 96.47 | 98.14 | 97.73 | 96.80 | 96.99 | 96.55 |

Every crossing meets the row, within 0.35 percentage points of the five power-ups above, and each corner took 208 to 289 s.

## Every block bench on commit 31b81d4

`tools/crossed_corners.py -j 4` with every bench of its list, the ctle bench now among them, on commit 31b81d4 (the blocks of the sign-off run of that commit), schematic, ngspice 45, on a machine that also ran `make lane`. A figure in bold fails its row.

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| rl | return_loss | at least 10 dB | 12.86 | 12.98 | 12.69 | 13.13 | 11.24 | 12.89 |
| ctle | ctle_boost | at least 16 dB | 18.54 | **15.83** | **14.12** | 20.82 | 16.11 | 18.51 |
| sampler | sampler_offset | -10 to 10 mV | -0.0006 | +0.0006 | +0.0006 | +0.0006 | +0.0006 | -0.0116 |
| thdac | threshold_range | at least 155 mV | 189.5 | 181.6 | 171.6 | 196.7 | 167.0 | **void** (192.3) |
| thdac | threshold_step | at most 10 mV | 6.14 | 5.97 | 5.62 | 6.35 | 5.41 | **void** (6.27) |
| tapdac | tap_range | at least 23 mV | 29.54 | 28.61 | 25.71 | 34.58 | 25.27 | 31.68 |
| tapdac | tap_step | at most 1.5 mV | 0.96 | 0.93 | 0.84 | 1.13 | 0.82 | 1.03 |
| tapdac | tap_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias | bias_settling (project row) | at most 8 ns | 6.36 | 5.68 | 5.96 | 6.14 | 6.39 | 5.42 |
| bias | bias_stress (project row) | at most 1.32 V | 1.164 | 1.153 | 1.160 | 1.282 | 1.164 | 1.288 |
| taps | tap_settling | at least 90 % | 96.47 | 98.14 | 97.73 | 96.80 | 96.99 | 96.55 |
| interp | interp_data_step | at most 6.25 ps | 3.45 | 3.96 | 3.81 | 3.63 | 3.82 | 3.43 |
| interp | interp_data_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| interp | interp_edge_step | at most 6.25 ps | 3.48 | 3.92 | 3.82 | 3.49 | 3.93 | 3.45 |
| interp | interp_edge_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| op | vce | at most 1.6 V | **1.891** | 1.440 | 1.515 | 1.596 | 1.493 | **1.746** |
| op | lv_stress | at most 1.32 V | 1.148 | 1.142 | 1.144 | 1.262 | 1.148 | 1.267 |

The ctle bench, which came after the first crossed runs, misses its row where heat meets the fast passives: 15.83 dB at ff_hot_low and 14.12 dB at ss_bcs_hot against 16 dB, while the sign-off corners give 17.66, 16.37 and 18.11 dB. Neither sign-off corner pairs 110 C with the bcs resistors and capacitors. The boost at the top code was not mended here; it is listed in the pending list. The interpolator, which the earlier table held for the blocks of commit 3722036 only, meets its rows at every crossing with the reworked phase_interp.

## What failed at the crossed corners on commit 31b81d4

Three rows failed at a crossing there: ctle_boost at ff_hot_low (15.83 dB) and ss_bcs_hot (14.12 dB); vce at ss_cold (1.891 V) and ss_cold_high (1.746 V), in the error sampler's clock follower tails; and the thdac run at ss_cold_high, void because one operating point of the threshold search stops with a time step too small (the figures it printed meet the rows). Every other block bench meets its rows at all six crossings.

## CTLE top code and the thdac bench in one power-up

Two benches were remade here. The CTLE stage now has RL and every RE 1.25 times as large, with the rsil trim re-set (commit d7bc32b), and the thdac bench powers up once from zero and runs every code in one transient (commit b69def2; commit e897050 changed only comments and the form of one constant in the deck, and its run at tt gave the same figures). The other blocks are as at commit 31b81d4. The sign-off corners come from `signoff sim signoff/lestap.toml BENCH --corner CORNER`, the crossed corners from `tools/crossed_corners.py --signoff signoff --benches BENCH -j 1`, all on the schematic in ngspice 45.

### CTLE boost per code

Boost at 5 GHz over DC in dB, both stages into the summer. "Before" is the stage of commit 31b81d4, run with the same deck and the corner's model sections directly in ngspice; its code 7 agrees with the earlier sign-off and crossed figures to 0.01 dB. "After" is commit d7bc32b.

| Corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | DC gain | DC spread |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 0.04 | 3.98 | 7.22 | 9.97 | 11.83 | 14.00 | 15.91 | 17.66 | -3.571 | 0.009 |
| | after | 0.19 | 5.42 | 9.45 | 12.75 | 14.95 | 17.42 | 19.56 | 21.49 | -3.566 | 0.001 |
| ss_hot | before | -0.23 | 3.56 | 6.53 | 9.20 | 10.73 | 12.86 | 14.65 | 16.37 | -3.513 | 0.009 |
| | after | 0.01 | 4.98 | 8.66 | 11.85 | 13.69 | 16.12 | 18.14 | 20.05 | -3.498 | 0.002 |
| ff_cold | before | 0.17 | 3.93 | 7.32 | 10.01 | 12.36 | 14.44 | 16.42 | 18.11 | -3.516 | 0.010 |
| | after | 0.25 | 5.35 | 9.61 | 12.86 | 15.61 | 17.99 | 20.21 | 22.08 | -3.509 | 0.002 |
| ss_cold | before | 0.02 | 4.53 | 7.88 | 10.92 | 12.26 | 14.67 | 16.63 | 18.54 | -3.786 | 0.009 |
| | after | 0.24 | 6.14 | 10.25 | 13.83 | 15.44 | 18.16 | 20.33 | 22.43 | -3.819 | 0.002 |
| ff_hot_low | before | 0.01 | 3.22 | 6.11 | 8.49 | 10.60 | 12.49 | 14.27 | **15.83** | -3.570 | 0.009 |
| | after | 0.11 | 4.46 | 8.13 | 11.04 | 13.56 | 15.75 | 17.78 | 19.53 | -3.473 | 0.001 |
| ss_bcs_hot | before | -0.31 | 2.85 | 5.40 | 7.77 | 8.85 | 10.83 | 12.49 | **14.12** | -4.710 | 0.009 |
| | after | -0.13 | 4.10 | 7.33 | 10.23 | 11.57 | 13.89 | 15.80 | 17.64 | -4.440 | 0.001 |
| ff_wcs_cold | before | 0.20 | 4.79 | 8.72 | 11.74 | 14.80 | 16.99 | 19.07 | 20.82 | -2.660 | 0.010 |
| | after | 0.33 | 6.41 | 11.22 | 14.76 | 18.25 | 20.71 | 23.00 | 24.90 | -2.871 | 0.002 |
| ss_bcs_cold | before | -0.06 | 3.68 | 6.60 | 9.32 | 10.20 | 12.45 | 14.29 | 16.11 | -4.799 | 0.009 |
| | after | 0.09 | 5.11 | 8.77 | 12.05 | 13.15 | 15.76 | 17.84 | 19.88 | -4.604 | 0.001 |
| ss_cold_high | before | 0.01 | 4.51 | 7.86 | 10.89 | 12.24 | 14.65 | 16.60 | 18.51 | -3.705 | 0.009 |
| | after | 0.21 | 6.09 | 10.20 | 13.77 | 15.39 | 18.11 | 20.28 | 22.38 | -3.720 | 0.002 |

The DC gain (dB, code 0, from the CTLE input to the summer input) and its spread over the eight codes (dB) are the bench's dc_gain_db and dc_spread_db. Every corner now meets the ctle_boost row, the worst being ss_bcs_hot at 17.64 dB, and each code adds boost at every corner. The smallest step is from code 3 to 4, 1.10 dB at ss_bcs_cold. The DC gain at the sign-off corners is within 0.02 dB of before. At the crossings it moved by up to 0.27 dB (ss_bcs_hot, up) and 0.21 dB (ff_wcs_cold, down), because 2/gm is now a smaller share of the emitter impedance. Every code boosts more than before. At the sign-off corners code 1 gained 1.4 dB and code 7 gained 3.7 to 4.0 dB. Return loss (rl bench, code 4) is 13.04, 11.09 and 11.40 dB at tt, ss_hot and ff_cold, against 13.02, 11.07 and 11.39 dB before. The op bench at ff_cold and ss_hot gives a largest npn13G2 Vce of 1.576 and 1.565 V and a largest sg13_lv voltage of 1.261 and 1.144 V, the figures of the results table, and its worst devices are outside the CTLE.

### Threshold DAC

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|
| threshold_range, before (mV) | at least 155 | 185.8 | 194.4 | 173.3 | 189.5 | 181.6 | 171.6 | 196.7 | 167.0 | **void** (192.3) |
| threshold_range, after (mV) | at least 155 | 185.71 | 194.34 | 173.19 | 189.4 | 181.5 | 171.5 | 196.6 | 166.9 | 192.3 |
| threshold_step, before (mV) | at most 10 | 6.02 | 6.36 | 5.59 | 6.14 | 5.97 | 5.62 | 6.35 | 5.41 | **void** (6.27) |
| threshold_step, after (mV) | at most 10 | 6.154 | 6.381 | 5.750 | 6.306 | 6.131 | 5.785 | 6.436 | 5.547 | 6.371 |
| CPU time, before (s) | | 170 | 232 | 201 | | | | | | |
| CPU time, after (s) | | 110 | 105 | 130 | | | | | | |

The figures before are those of the project's results table and of the run on commit 31b81d4 above. The thdac bench now gives a figure at every corner, and every code of every run was confirmed by its two clocked decisions. The full scale agrees with the operating-point search to 0.1 mV. The largest step is 0.1 to 0.17 mV larger than before, because it now falls on the step from 15 to 16 (or -15 to -16), where 15 units switch off and their current has not quite died away when code 16 is read (see the failures note). The CPU time before was measured on the old deck, at tt through `signoff sim` and at ss_hot and ff_cold with the same deck run directly in ngspice. A second run at tt on the new deck took 127 s on a busier machine, with the same figures, and the crossed runs took 86 to 120 s each.

## Start cells on the decoupled bias lines

The Vce miss at ss_cold and ss_cold_high came from bias lines still charging when the op bench starts recording, in the error sampler and then in the interpolators. It is now mended in the bias block rather than in the blocks (commit fee1813). Each bias output that feeds a decoupled line (the error sampler, clock receiver, both interpolators and clock buffers, both dividers and every demux stage) has a start cell beside its unit. A pMOS kick from vdd charges the line from the end of the supply ramp, and a replica of the blocks' reference diode on the line turns the kick off 60 to 130 mV below the line's final level, with 60 mV of hysteresis. The blocks themselves, sampler_th with its quiet bias among them, are as at commit af98ad5, and so is every block bench except the bias bench. The failures note has the cell's design steps.

On a design deck of the bias block with the error sampler and the clock path (clock receiver, both interpolators and clock buffers) at ss_cold, the error sampler's line reaches 0.92 V 3 ns after the ramp, where it used to sit at 0.17 V until the units started at 6.7 ns, and every line in the deck is within 3 mV of its level at 14 ns by 11 ns. Over 9 to 14 ns the error sampler's follower tail sees at most 1.27 V (1.89 V before) and the interpolator's limiter tails 1.03 and 1.14 V (1.91 and 1.94 V before). This deck is not part of the project.

Op bench, schematic, ngspice 45, on commit fee1813, the crossed corners from `tools/crossed_corners.py --benches op --corners "ss_cold ss_cold_high" -j 2`, tt from `signoff sim signoff/lestap.toml op --corner tt`:

| Row | Limit | ss_cold | ss_cold_high | tt |
|---|---|---|---|---|
| vce | at most 1.6 V | 1.307 (1.891 before) | 1.533 (1.746 before) | 1.468 (1.546 before) |
| lv_stress | at most 1.32 V | 1.148 (1.148) | 1.267 (1.267) | 1.202 (1.202) |
| smallest tail Vce, no row | | 0.232 | 0.345 | 0.358 |

The worst npn is now the summer's xq3 at ss_cold, a demux clock tail (xlane.xdmxeven.xsecond1.xclock.xtp) at ss_cold_high and another (xlane.xdmxeven.xsecond0.xclock.xtp) at tt, all in run boost7, so no npn of any block is over 1.6 V. The smallest tail Vce at ss_cold was -0.100 V on commit 3722036. Each crossed run took about 24 minutes on a loaded machine. The figures before are those of the crossed-corner table of commit 31b81d4 and of the project's results table at tt.

The bias bench at tt (`signoff sim signoff/lestap.toml bias --corner tt`) gives a settling of 5.93 ns for the outputs without decoupling (5.98 ns before) and 6.52 ns for every output (9.89 ns before), a largest voltage of 1.221 V (unchanged), an end error of 0.68 % (0.67 %), and 15.49 mA from vdd (14.91 mA before). The 0.58 mA is the replicas and their copies, about 34 uA a cell.

The lane at tt on commit fee1813 (`signoff sim signoff/lestap.toml lane --corner tt`, schematic) meets its rows: 0 errors in 136 bits, a 97.5 mV by 0.895 UI eye, residuals of +0.15 and +0.47 mV, 7.7 % model agreement and a phase offset of +0.045 UI, at boost 2 with threshold code 13. The narrowest demux window is 93.6 ps. The error sampler's output stays below zero for the whole run, so the error stream's retiming window is not measured. The fault stays with the follower out and the start cells in, and is still open.

## Every bench on the blocks of the repairs

`tools/crossed_corners.py` with every bench of its list on the blocks of commit 2065154: the CTLE stage with RL and RE 1.25 times as large, the thdac bench in one power-up, and the bias block with its line start cells. The block benches ran with `-j 3` on commit f0352e1 ( whose blocks differ from 2065154 only in the bias block, which no deck bench below op and bias instantiates), and `--benches "bias op" -j 3` ran from a clean clone of 2065154. Schematic, ngspice 45, on a machine that also ran other simulations, so the run times are not comparable with earlier tables. Every figure meets its row.

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| rl | return_loss | at least 10 dB | 12.88 | 13.00 | 12.72 | 13.14 | 11.25 | 12.91 |
| ctle | ctle_boost | at least 16 dB | 22.43 | 19.53 | 17.64 | 24.90 | 19.88 | 22.38 |
| sampler | sampler_offset | -10 to 10 mV | -0.0006 | +0.0006 | +0.0006 | +0.0006 | +0.0006 | -0.0116 |
| thdac | threshold_range | at least 155 mV | 189.4 | 181.5 | 171.5 | 196.6 | 166.9 | 192.3 |
| thdac | threshold_step | at most 10 mV | 6.31 | 6.13 | 5.79 | 6.44 | 5.55 | 6.37 |
| tapdac | tap_range | at least 23 mV | 29.54 | 28.61 | 25.71 | 34.58 | 25.27 | 31.68 |
| tapdac | tap_step | at most 1.5 mV | 0.96 | 0.93 | 0.84 | 1.13 | 0.82 | 1.03 |
| tapdac | tap_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bias | bias_settling (project row) | at most 8 ns | 7.84 | 5.71 | 5.87 | 6.25 | 6.24 | 5.28 |
| bias | bias_stress (project row) | at most 1.32 V | 1.182 | 1.153 | 1.167 | 1.282 | 1.188 | 1.300 |
| taps | tap_settling | at least 90 % | 96.47 | 98.14 | 97.73 | 96.80 | 96.99 | 96.55 |
| interp | interp_data_step | at most 6.25 ps | 3.45 | 3.96 | 3.81 | 3.63 | 3.82 | 3.43 |
| interp | interp_data_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| interp | interp_edge_step | at most 6.25 ps | 3.48 | 3.92 | 3.82 | 3.49 | 3.93 | 3.45 |
| interp | interp_edge_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| op | vce | at most 1.6 V | 1.321 | 1.438 | 1.437 | 1.533 | 1.332 | 1.533 |
| op | lv_stress | at most 1.32 V | 1.148 | 1.142 | 1.144 | 1.264 | 1.148 | 1.267 |

The worst npn is the summer's xq3 at ss_cold, a tail of the summer's second tap DAC (xlane.xsum.xtcb) at ss_bcs_cold, and a demux clock tail (xlane.xdmxeven.xsecond0 or xsecond1, xclock.xtp) at the other four crossings. No npn in the error sampler or the interpolators comes near the limit any more.

The start cells cost margin in the bias block's own rows at two crossings. At ss_cold the outputs without decoupling settle in 7.84 ns (6.36 ns before), a cause we have not traced, and at ss_cold_high the largest voltage in the bias block during power-up is 1.300 V (1.288 V before). Both still meet their project rows. The tapdac, taps and interp figures are the same as on commit 31b81d4 to the last digit printed, as their blocks did not change. The thdac figures come from the power-up bench.

## The interpolator deck on sine clocks

The interpolator deck now takes sine I and Q clocks, as the lane does (see the failures note, Lane). `tools/crossed_corners.py --benches interp -j 1` on commit b5871ac, schematic, ngspice 45, beside a CI run:

| Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|
| interp_data_step | at most 6.25 ps | 3.28 | 3.79 | 3.62 | 3.27 | 3.68 | 3.28 |
| interp_edge_step | at most 6.25 ps | 3.27 | 3.78 | 3.63 | 3.29 | 3.69 | 3.26 |
| interp_data_monotonic, interp_edge_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every crossing meets its rows, as with the trapezoid clocks (3.43 to 3.96 ps before). The op bench, which now runs trapezoidal at a 4 ps limit, was not run again at the crossings.

## The split first-stage load

The first CTLE stage carries ctle_load_split (RL/3 a side under a common RL/3, 9.5 dB less gain at the same output common mode) and the second ctle_load. It was out of the design from commit 7bae8d6 to 40c3fbb, with the same cells as on c5ce212. `make crossed BENCHES="ctle rl op"` on commit c5ce212 (default `-j 2`), schematic, ngspice 45, on a machine that also ran other simulations:

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| rl | return_loss | at least 10 dB | 12.88 | 13.00 | 12.72 | 13.14 | 11.25 | 12.91 |
| ctle | ctle_boost | at least 16 dB | 22.41 | 19.52 | 17.62 | 24.89 | 19.86 | 22.36 |
| op | vce | at most 1.6 V | 1.293 | 1.438 | 1.437 | 1.533 | 1.330 | 1.533 |
| op | lv_stress | at most 1.32 V | 1.148 | 1.142 | 1.144 | 1.261 | 1.148 | 1.267 |
| op | smallest tail Vce, no row | | 0.233 | 0.400 | 0.310 | 0.372 | 0.252 | 0.347 |

Every crossing meets its rows. Return loss is the same to the last digit printed and code 7 within 0.02 dB of the table above. The smallest tail Vce is in the summer's second tap DAC reference (xlane.xsum.xtapb.xref.xq) at every crossing but ff_wcs_cold (an interpolator input tail). The CTLE's own tails were read on the ctle deck at ss_cold with an operating point at codes 0 and 7: the second stage's on tails keep 0.288 V, as before the change. The same benches on a 10.9 dB cut (commit 4abef37) gave the same op and rl figures and code 7 within 0.01 dB; that cut is not in the design (see the failures note, Front end).

## The tap DAC kick and the op bench at 3 ps

The op bench now powers the lane up at a 3 ps limit, since at 4 ps it stopped at ff_hot_low on a NaN in the self-heating of the sense npn of the error demux's line start cell. Each tap DAC also starts its reference line with a current-comparison kick, and the first CTLE stage carries ctle_load_split. Both were out of the design from commit 7bae8d6 and are back from 40c3fbb with the cells of 579f373. `make crossed BENCHES="op tapdac"` on commit 579f373, which holds all three (default `-j 2`, beside three lane benches), schematic, ngspice 45:

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| op | vce | at most 1.6 V | 1.305 | 1.438 | 1.437 | 1.533 | 1.330 | 1.533 |
| op | lv_stress | at most 1.32 V | 1.173 | 1.142 | 1.142 | 1.261 | 1.174 | 1.261 |
| op | smallest tail Vce, no row | | 0.232 | 0.399 | 0.309 | 0.372 | 0.250 | 0.346 |
| tapdac | tap_range | at least 23 mV | 29.54 | 28.61 | 25.71 | 34.58 | 25.27 | 31.68 |
| tapdac | tap_step | at most 1.5 mV | 0.964 | 0.933 | 0.837 | 1.127 | 0.824 | 1.031 |
| tapdac | tap_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The op bench gives figures at all six crossings and every row is met. The op runs took 287 to 422 s each. The smallest tail Vce is in a tap DAC's reference npn (xlane.xsum.xtapa.xref.xq or xtapb) at every crossing but ff_wcs_cold, where it is an interpolator input tail. The kick is off in the tapdac bench's operating point, and every tapdac figure rounds to the one that the DAC without the kick gave on commit 31b81d4 (table above).

### The op bench on commit 7bae8d6

The design without the kick and the split load, as it stood from 7bae8d6 to 40c3fbb, with the op bench at 3 ps, `make crossed BENCHES=op` on commit 7bae8d6 (default `-j 2`, beside a CI run), schematic, ngspice 45:

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| op | vce | at most 1.6 V | 1.320 | 1.438 | 1.437 | 1.533 | 1.332 | 1.533 |
| op | lv_stress | at most 1.32 V | 1.148 | 1.142 | 1.144 | 1.264 | 1.148 | 1.267 |
| op | smallest tail Vce, no row | | 0.228 | 0.396 | 0.308 | 0.372 | 0.249 | 0.342 |

The op bench gives figures at all six crossings, among them ff_hot_low, where it stopped at 4 ps, and every row is met. The runs took 299 to 437 s each.

## The split load and the kick back in

With the split first-stage load and the tap DACs' kick back in the design, `tools/crossed_corners.py --benches "op tapdac ctle" -j 6` and `--benches rl -j 6` on commit 5a298f5, schematic, ngspice 45, on an otherwise idle machine:

| Bench | Row | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold | ss_cold_high |
|---|---|---|---|---|---|---|---|---|
| ctle | ctle_boost | at least 16 dB | 22.41 | 19.52 | 17.62 | 24.89 | 19.86 | 22.36 |
| rl | return_loss | at least 10 dB | 12.88 | 13.00 | 12.72 | 13.14 | 11.25 | 12.91 |
| op | vce | at most 1.6 V | 1.305 | 1.438 | 1.437 | 1.533 | 1.330 | 1.533 |
| op | lv_stress | at most 1.32 V | 1.173 | 1.142 | 1.142 | 1.261 | 1.174 | 1.261 |
| tapdac | tap_range | at least 23 mV | 29.54 | 28.61 | 25.71 | 34.58 | 25.27 | 31.68 |
| tapdac | tap_step | at most 1.5 mV | 0.9636 | 0.9329 | 0.8369 | 1.127 | 0.8243 | 1.031 |
| tapdac | tap_monotonic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every crossing meets its rows, and the op bench gives figures at all six, ff_hot_low included.

## The tap DAC with its kick's off current

`tools/crossed_corners.py --benches tapdac -j 1` on commit 9d9401e, where the tapdac deck also prints the start-up kick's current into the reference line once it has latched (row tap_kick_off, at most 0.1 uA). The tap DAC cell is the one of 146d058. Every row is met at every crossing.

| Corner | Full scale | Largest step | Reversals | Kick off current |
|---|---|---|---|---|
| ss_cold | 29.54 mV | 0.964 mV | 0 | 8.4e-8 uA |
| ff_hot_low | 28.61 mV | 0.933 mV | 0 | 5.7e-3 uA |
| ss_bcs_hot | 25.71 mV | 0.837 mV | 0 | 1.7e-4 uA |
| ff_wcs_cold | 34.58 mV | 1.127 mV | 0 | 2.3e-5 uA |
| ss_bcs_cold | 25.27 mV | 0.824 mV | 0 | 8.4e-8 uA |
| ss_cold_high | 31.68 mV | 1.031 mV | 0 | 8.4e-8 uA |
