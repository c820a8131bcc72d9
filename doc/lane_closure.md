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

Every block simulates on its own bench at all three corners. Put together, the lane has no DC operating point in ngspice yet, so no transistor PRBS run has been made and rows prbs_tt and prbs_tt_bits are still open.

What has been run on the whole transistor lane at tt, and what it showed:
- The default operating point, gmin stepping, source stepping and ngspice's transient operating point all fail. The log starts with a NaN from the npn self-heating model, which an ideal current source into a diode-connected npn produces in the first Newton step. The bench's reference therefore comes from 5 V through 43 kohm.
- The front end alone (rx_term, both CTLE stages and the summer with its tap DACs) converges only with 1000 to 2000 Newton iterations (`itl1`), and without the two tap DACs it converges by default. The back end alone (samplers, DFE chain, tap muxes, dividers and demuxes with the summer outputs driven from ideal sources) converges. Together they do not, with self-heating on or off, with KLU or the default solver, and with node sets taken from the converged pieces.
- The solver's last complaints point into the CTLE (its reference diode, an off tail and the emitter resistor of an off peaking pair). Off tails left their pair's emitter network floating, so each CTLE tail switch now has a 65 kohm bleed to vss. That did not close the lane on its own.
- A power-up transient from zero, with vcc ramped, vdd on and the bias block started at its own operating point, stops at the first picosecond in a CTLE tail.

Until this is solved, the lane bench fails at its first transistor run, which is written down as the reason of the open rows.
