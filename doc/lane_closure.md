# Lane closure

We close the lane in two steps. First every block is a behavioural stand-in with the block's own ports (`dev/standins.sp`), which proves the bench, the codes it finds and the comparison. Then the blocks are swapped for transistors one at a time, and the lane is rerun at tt after each swap. The stand-ins are ideal B sources, so they serve development runs only (`make lane-dev`, or `LESTAP_STANDINS=...` with `make lane`); no signed-off run includes them.

## Step 1: behavioural stand-ins

`make lane-dev` at tt, every block a stand-in, real channel:

| Figure | Value |
|---|---|
| errors / bits compared | 0 / 152 |
| eye height at the summer | 220 mV |
| eye width at the summer | 0.85 UI |
| taps chosen | k = 2 at code +31, k = 3 at code +14 |
| residual at the tapped positions | -1.84 mV and +0.36 mV |
| V_DC at the pad and at the summer | 181 mV and 97.5 mV |
| narrowest demux retiming window | 99.6 ps |

These are behavioural figures, not transistor ones. The stand-ins have nearly no clock-to-Q, so the retiming windows only check the divider phases chosen for each stream.

## Step 2: transistor blocks

Every block simulates on its own bench at all three corners. Put together, the lane has no DC operating point in ngspice, and none is needed: every lane run is a power-up transient from zero (`uic`). The rails and the 5 V reference ramp over 2 ns, the bench clocks ride 150 mV under vcc and start toggling at 2.5 ns, the code pins and the transmitter's common mode ride on their rails, and the first bit leaves the transmitter at 7 ns. The lane's supply currents are averaged from 11 ns on.

What was run on the whole transistor lane at tt, and what it showed:
- The default operating point, gmin stepping, source stepping and ngspice's transient operating point all fail (see the design failures). Bisection gave the summer with one sampler on its outputs as the smallest failing case.
- With the first bias block, a power-up from zero ran without a convergence failure but never started, because the block's gate line needs about 10 us to settle.
- With ramped ideal 100 uA units in the bias block's place (`LESTAP_STANDINS=bias`, development only), the power-up ran CKD at 5 GHz by 6 ns, and the lane bench carried PRBS7 with 0 errors in 152 bits at tt and at ff_cold.
- With the redesigned bias block, CKD starts at about 8 ns and reaches full swing by about 10.5 ns at tt. The lane bench carried PRBS7 with 0 errors in 136 bits at tt (`signoff sim signoff/lestap.toml lane --corner tt`, schematic), with a 158.6 mV, 0.82 UI eye at the summer.

## The lane bench

At its corner the bench first runs the block decks that give the model its parameters: the front end's AC at every boost code and its step, the pad pulse, the phase table of the clock path on the bias block, the taps deck, the tap and threshold DACs, clock-to-Q and the sampler. The logic then trains on the model at every boost code, and the codes of the best one go into the whole transistor lane, which carries 190 bits of PRBS7 from power-up. The bits at the eight 1.25 Gb/s outputs are compared with those sent.

## Run time

signoff gives each bench one core, so a bench runs one ngspice at a time. The lane and model benches run their block decks on two threads, and the second thread simulates only while it holds one of three machine-wide slots (lock files in the temporary folder, `LESTAP_EXTRA_SIMULATORS`). `.ci/run` sets three such slots and runs signoff with three cores fewer than the machine has, so no core ever holds two simulators. Every ngspice run prints its CPU and wall seconds, and the lane bench prints `prbs_cpu_s`, `prbs_bits_launched` and `prbs_cpu_s_per_bit`.

CPU seconds of each run of the lane bench, one run at a time (`signoff sim`, commit 0e9a2e6, on a machine that ran about eight ngspice processes for other work, where runs took 2 to 3 times the CPU time of an earlier profile on an idle machine, for example 711 against 250 CPU-seconds for the taps deck at tt):

| Run | tt | ff_cold |
|---|---|---|
| taps deck | 711 | 811 |
| bias currents and front-end state | 46 | 42 |
| front-end AC at eight boost codes | 462 | 168 |
| front-end step | 154 | 136 |
| phase table | 452 | 462 |
| pad pulse | 103 | 95 |
| clock-to-Q, tap DAC, threshold DAC, sampler | 53 | 48 |
| all block runs | 1,981 | 1,762 |
| PRBS run, 190 bits | 1,421 (7.5 a bit) | over 1,700, stopped by the time-out |

The front-end AC finds each code's operating point by gmin stepping from the state at boost 7, and at tt five of the eight codes fall back from dynamic to true gmin stepping, which makes it 2.7 times as long as at ff_cold. The tt PRBS figure comes from a rerun of the bench's own deck with abstol 1e-10 and vntol 1e-5, which changed no lane figure and no iteration count. The PRBS run is a power-up of the whole lane (19,825 equations, 1,017 npn13G2 and 914 sg13_lv devices) at a 2 ps step limit. ngspice reaches about 600 time points a nanosecond, limited by that step and by the restart after each clock-edge breakpoint, at 3.2 to 3.7 Newton iterations a point, and three quarters of its time goes into loading the device models.
