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

At its corner the bench runs three short transients side by side: a pulse response of the whole lane (an isolated '1' on a '0' baseline), the phase table of the clock path with the bias block (CKD against the bench clock at every fourth interpolator code), and the tapdac deck for the tap step. The data code puts the sampling instant at the peak of the pulse response, and the two largest |h[k]| for k = 2..5 get the taps, each coded as -h[k] over the tap step. Then the whole lane carries 190 bits of PRBS7, and the bits at the eight 1.25 Gb/s outputs are compared with those sent. These codes are a first cut, until the logic trains the taps on the model.
