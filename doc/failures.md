# Design failures

Each entry is a failure met while building the lane, with its cause and the fix. Block entries were met on the block's own bench; lane entries on the lane bench.

## Channel
- A plain LC ladder missed the 5 ps peak-time check against the inverse FFT even with 1 mm sections, and 25 ns of it took 4.5 minutes. The cause is the delay error of lumped sections, which grows with frequency. Each 2 mm cell is now a bridged T of coupled half coils (k = 0.5, bridge C/12), a constant-resistance delay section, and the loss branches sit every 10 mm.
- Without the bridge capacitor the coupled T lost 27 dB too much at 20 GHz, because its impedance fell at high frequency. The C/12 bridge fixed it.
- With the dielectric branch on the coil's centre tap, the bridge capacitor bypassed it and the loss came out 0.9 dB low at 10 GHz. The loss branches moved to the cell boundaries.
- The first echo check took the largest residual within a window around 2.7 and 4.0 UI and landed on the window edges, because the pad capacitance makes each echo two-lobed. The check now reads the samples at 3 and 4 UI.

## Front end
- Return loss was 9.94 dB at ss_hot when each CTLE bit was built from m = 1, 2, 4 unit devices with duplicated peaking and flat pairs, which put 63 to 74 fF of CTLE input on each pad. One Nx=1 device per bit and pair brought it to 11.1 dB.
- After that change the DC gain depended on the code and fell to -2.9 dB, because the unscaled re of 28.5 ohm is not the same share of each bit's emitter impedance. RE per bit is now corrected for 2re + 2/gm.
- The DC gain moved 0.69 dB between ss_hot and ff_cold because 2Vt/I drifts with temperature. About a fifth of RL is now rsil, whose +3100 ppm/K cancels it to 0.12 dB.
- The code 3 to 4 boost step was only 0.6 dB at ss_hot, because bit 2 had the largest share of emitter impedance that CE cannot bypass. Unbypassed rppd halves in the bit 0 and bit 1 peaking pairs evened the steps.
- The input pair's Vce would have been 1.7 to 1.8 V at ff_cold for the chosen output common mode. An npn cascode with its base at 0.9 vcc splits the voltage.
- With the tails cut at their bases, 40 um rhigh bleeds on the pair emitters raised the DC gain of both stages by 1.3 dB at ff_cold and cost 0.7 dB of boost, because each off pair kept about 4 % of the on pair's transconductance. 150 um bleeds gave -3.53 dB and 17.0 dB.
- Both stages into the summer reached only 15.94 dB at code 7 at ss_hot. CE 1.3 times larger in every bit gave 16.37 dB with the DC gain unchanged.
- The ctle bench's ideal bias current sources gave a NaN from the self-heating limiter in the first Newton step. The bias pins are fed from 20 V through resistors.
- The summer with its five samplers had no AC operating point at ss_hot under any option tried, and failed at random codes at tt. The ctle bench loads the second stage with the summer alone; at ff_cold, where both converge, the samplers moved code 0 and code 7 by under 0.001 dB.
- A failed AC operating point left the previous code's plot current, so the first ctle deck read that code's figures for the failed one. It now destroys old plots, retries once with gmin and rshunt, and stops with an error if the retry fails.
- The front end had no operating point with the bias block, nor at ss_hot with ideal units. The model parameters take node sets from a 4 ns power-up transient, skip the first Newton step and find the point by gmin stepping without KLU.
- A free zero fitted to the right half plane at boost 0 until the stage fit got a pure delay term. At code 0 the zero and the first pole still cancel and the second pole lands near 900 GHz, which the model's bilinear filters on a 1 ps grid cannot take, so the first lane run on the model stopped there. Fitted corners are held at 100 GHz.
- At tt the stage fit at code 0 is not fixed by its data. A random change of one part in a million in the AC points of the CI run of 115d34b flips it between two solutions, a zero and first pole at 21.2 and 27.1 GHz or at 23.9 and 36.3 GHz, with the fitted delay (5.3 or 3.9 ps) and the second pole taking up the difference. The two fitted responses differ by up to 0.17 dB and 11 degrees below 20 GHz. At ss_hot and ff_cold the same fit is stable. Not mended: holding the delay, or the zero and first pole together, at code 0 would take away the freedom.
- The ctle bench, run at the crossed corners for the first time on commit 31b81d4, gave 15.83 dB at ff_hot_low and 14.12 dB at ss_bcs_hot against the 16 dB of row ctle_boost (17.66, 16.37 and 18.11 dB at the sign-off corners). These are the two crossings that pair 110 C with the bcs resistors and capacitors.
- The zero was not what capped the top code there. Per stage at ss_bcs_hot, the collector current at code 7 rose 7.2 dB above DC at 4 GHz and levelled off near 8 dB by 10 GHz, because 2/gm, the 28.5 ohm of ohmic emitter resistance of an Nx=1 npn13G2 and the unbypassed halves stay in the emitter when CE shorts RE. Hot devices raise 2/gm and bcs resistors lower RE, so that share is largest at ss_bcs_hot. CE 1.5 and 2 times larger in every bit gave only 14.73 and 14.95 dB there (18.31 and 18.54 dB at tt).
- Taking out the unbypassed halves of bits 0 and 1 gave 15.64 dB at ss_bcs_hot, but code 3 then passed code 4 (9.88 against 8.85 dB).
- That change with bit 2's peaking and flat pairs on Nx=2 (RE corrected for the halved ohmic re) gave 17.65 dB at ss_bcs_hot and kept the codes in order. It cost 0.45 dB of return loss at ss_hot (10.62 dB) through the larger input junctions, and moved the DC gain by +0.22 dB at ss_bcs_hot and -0.10 dB at ff_cold.
- RL and every RE are now 1.25 times as large, with the rsil trim re-set to about 21 ohm, so the DC gain is unchanged (-3.566, -3.498 and -3.509 dB at tt, ss_hot and ff_cold, against -3.571, -3.513 and -3.516 dB) while the impedance that CE cannot bypass stays as it was. Code 7 gives 21.49, 20.05 and 22.08 dB at the sign-off corners and 17.66 dB at ss_bcs_hot, the worst crossing, and return loss is unchanged (13.04, 11.09 and 11.40 dB). With the RL trim scaled by the same 1.25 the DC gain rose 0.3 dB at ss_hot, because 2/gm is now a smaller share of the emitter impedance and needs less trim. The output common mode is 33 mV lower, which leaves the second stage's tails 0.29 V of Vce at ss_cold (0.32 V before).
- With both stages alike, the second stage compressed the post-cursors that the taps cancel at the full 400 mVppd launch. At ss_hot and boost 4, with both taps at code 0, h2 at the summer scaled to the full launch was -14.7, -21.0 and -20.6 mV at launches of 400, 200 and 100 mVppd (the lane bench's PRBS deck of 9823780, schematic), while the first stage's output stayed within 1.1 mV of linear. More tail current at the same gain leaves the second stage's output limit (tail current times RL) and input range (tail current times RE) where they are, and more unbypassed emitter impedance costs code 7 its boost, so the gain ahead of the second stage was cut instead, with the input devices untouched. The load moved out of ctle_stage into cells of its own: ctle_load (RL a side) on the second stage and ctle_load_split on the first, where a common resistor carries both sides' current and a smaller one sits under it on each side. The common-mode drop stays at I RL, so the followers, the second stage's input and every tail keep their operating point. On the ctle deck at ss_cold both stages' outputs sit within 0.5 mV of each other and the second stage's on tails keep 0.288 V of Vce, as before.
- The first split load, RL/3 a side under a common RL/3 (9.54 dB less gain, commit c5ce212), met every block row: ctle boost at code 7 of 21.48, 20.03 and 22.07 dB at tt, ss_hot and ff_cold and at least 17.62 dB (ss_bcs_hot) at the crossed corners, return loss 13.04, 11.09 and 11.40 dB, largest Vce 1.468, 1.405 and 1.565 V, and at the crossed corners a largest Vce of 1.533 V and return loss of at least 11.25 dB (`signoff sim` and `make crossed BENCHES="ctle rl op"`, schematic). In the lane, before the tap DACs' reference was mended, every code from 1 to 7 trained at ss_hot and tt, and the boost choice took 7 at ss_hot and 6 at tt. At ss_hot tap A went to +23 of its 31 codes (about 22.4 mV at 0.974 mV a code, against about 20 mV aimed at), with 0 errors in 136 bits and an eye of 86.27 mV (lane bench of c5ce212, `signoff sim`, schematic). `make linearity` on that run (commit 505582e) gave h2 = -20.14, -10.90 and -5.10 mV at 400, 200 and 100 mVppd, a compression figure of 3.61 mV at k = 2 against the 1 mV aimed at, with a step-limit floor of 0.31 mV that the figure's weights can turn into up to 2.81 mV. We then tried a 10.9 dB cut, RL/3.5 a side under a common 5/14 RL with every resistor a ctle_load device widened (commit 4abef37). Its block rows were the same (DC gain -14.43, -14.36 and -14.38 dB, code 7 within 0.01 dB, return loss and op figures unchanged at the sign-off and crossed corners). In the lane before the reference was mended, ss_hot trained codes 1 to 6 and chose 6 (code 7 ended in status 4, wide window), with tap A at +16 codes, 0 errors in 136 bits and an eye of 71.59 mV. At ff_cold no code trained at all. Every code ended in status 1 (no signal), because the summer's resting level with the line at '0' no longer fell below the signal threshold of -4 threshold codes (lane benches of 4abef37, `signoff sim`, schematic). The load went back to RL/3 (commit ff571c9). The signal threshold, not the eye, bounds the cut from above.
- `make linearity` on the lane runs of the CI run of ef1ea49 (run by hand in that clone with its lane folders, schematic) read the summer's h2 1.975, 3.439 and 1.900 mV from its small-signal value at the full launch at tt (boost 6), ss_hot (boost 7) and ff_cold (boost 7), with step-limit floors of 0.17, 0.25 and 0.16 mV, which the fit's weights can turn into up to 1.56, 2.30 and 1.45 mV. The target now also reads h_k at the outputs of both CTLE stages, each at its own eye centre and over the same three launches. At full launch h2 falls short of its small-signal value by 11.9, 17.8 and 5.2 % at the first stage's output, 6.8, 11.1 and 3.3 % at the second's and 11.2, 14.0 and 13.1 % at the summer. With the gain cut ahead of the second stage, then, the compression at the codes that train comes from the first stage itself at tt and ss_hot, whose peaking pairs keep only their unbypassed emitter impedance at the transitions, and from the summer at ff_cold, and the cut reaches neither. At ss_hot and boost 4, before the cut, the first stage's output had stayed within 1.1 mV of linear. h2 on the LMS update pattern was 0.57, 0.56 and 0.95 mV larger in magnitude than over every pattern, and the lane's h at the first tapped position -14.57, -20.15 and -12.04 mV against the model's -15.20, -21.07 and -12.38 mV. The figure stays open (front_end_linearity in the pending list).
- The linearity figure of the runs of ef1ea49 was set by its own floor. Each launch was read at a 4 ps step limit between time points, and the difference of a single 2 ps run at full launch (0.17 to 0.25 mV) could, through the weights +1.52, -4.57 and +3.05, move the figure by up to 2.3 mV, with no fit error counted at all. `make linearity` now runs every launch at 2 ps and at 4 ps, puts a time point on every sampling instant, takes the fit error from one fit of the launches' levels combined with the weights, and adds the whole change of the figure from 4 ps to 2 ps. On the lane benches of 67b9fe8 (`signoff sim`, schematic, the codes and lane figures of the CI run of ef1ea49) it reads 2.113 ± 0.127 mV at k = 2 at tt (fit 0.086, step 0.041 mV) and 2.788 ± 1.144 mV at k = 2 at ss_hot (fit 0.501, step 0.644 mV), missed at both. At tt the 4 to 2 ps differences of h2 (0.114, 0.093 and 0.070 mV at 400, 200 and 100 mVppd) are mostly common to the launches, so the figure moved by 0.041 mV. At ss_hot they are not (-0.190, -0.198 and +0.009 mV), and at k = 3 the figure moved by 1.075 mV. The combined fit at ss_hot also leaves more pattern-dependent residual than at tt. The uncertainty is within the 0.3 mV aimed at only at tt. The six runs took 3,238 and 2,599 CPU-seconds, 29.5 and 24.5 minutes on two cores. ff_cold was not run with the uncertainty.
- That first run at tt stopped at its report after all six runs, because a guard refused fits with more rows than the PRBS7 period. The lane's compared stretch gives 132 rows at tt and ss_hot, not the 124 expected. Rows a period apart repeat their residual, so the fit error now scales the variance by rows over distinct rows (commit 202e224), and the tt report was made from those six runs' waveforms.

## Samplers
- Input offset sigma was 2.8 to 4 mV with one or four devices a side, because the kit's mismatch model draws one random area term per instance whatever its size or m. The master now uses six separate data devices and two hold devices a side, with split loads: 2.0 to 2.1 mV sigma.
- The extra hold devices slowed master tracking (7.9 GHz at ss_hot). Two hold devices a side and 1.4 mA into 214 ohm restored it.
- In sampler_th, clock edges kicked the ibias line by 9 mV, which moved the threshold in proportion to the code. Decoupling caps and an RC-filtered tail bias removed it.
- Charge kicked back by the slave as it opens left up to 3 mV of memory at the input and made the threshold steps uneven. Base-shorted dummy devices cancel it.
- A threshold search that started each code from the previous code's state found a self-heated state with the bias line at 0.12 V. Each code now starts from a fresh operating point.
- The shared clock follower's tail saw 1.65 V at ff_cold, above vce_max. A 120 mV rppd drop between each follower output and its tail keeps it below 1.6 V.
- At the crossed corner ss_cold (-20 C, low rails) the error sampler's clock follower tails saw 1.89 V, because the block's bias line (1.2 pF of decoupling and about a hundred bases) took about 7 ns to charge from its 200 uA pin after the bias cell started, so the tails were nearly off when the op bench started recording. A start-up follower from the cascode bias line charged the line first and brought the Vce to 1.606 V.
- With its collector on vcc that start-up device itself saw 1.598 V at tt, so its collector went to vdd.
- The start-up follower stopped the error sampler's output toggling in the lane at every corner. The cause was not traced. The follower stayed on the line, held off by only the 114 mV of the reference's degeneration, where a clock kick that pulls the line down can turn it on. It was taken out. The line is now charged by a start cell in the bias block whose kick device is off by its whole gate voltage once the line is up (see Bias).
- With the follower out and the start cells in (commit fee1813) the lane at tt still leaves the error sampler's output below zero over the whole run (errp - errn between -0.34 and -0.16 V from 11 to 26 ns, threshold code 13), so the error stream's retiming window is not measured. Reading that run's waveforms shows why: the summer's differential voltage at the CKD edges never rises above 79 mV, and threshold code 13 is 78 mV (13 codes of 5.99 mV). The sign-sign LMS puts the threshold on the level of the one data pattern it updates on, which is near the top of the distribution, and the transistor summer sits a few percent below the model there (7.7 % model agreement in the same run). The error sampler therefore decides correctly, and the frozen code leaves it almost nothing to decide '1' on in 136 bits. It is not a fault of the bias line.
- At the crossed corner ss_cold_high one operating point of the thdac search, between codes -5 and -4, failed with a time step too small, so the run had no figure. The bench now powers up once from zero (uic) and holds each code for a 5.5 ns slot of one transient. An integrator in the bench nulls the preamp output, and two clocked decisions 0.2 mV below and above the held zero confirm each code. The runaway state that a search from the previous code's operating point once found does not appear in a transient, which follows the circuit's own path.
- With 3 ns slots the code switch that turns on bit 4 kicked the filtered DAC bias line by 17 mV, which recovered with a time constant near 0.7 ns, and code 16 read 1 mV low. With 5.5 ns slots the worst code at tt was within 0.5 mV.
- A unit switched off keeps conducting while its floating emitter charges, and that current fades over tens of nanoseconds. Counting the magnitude down from 31 in the negative half put 0.5 mV on code -15, and counting up in both halves left 0.96 mV on code +0 just after code -31. The magnitude now counts up in both halves with six slots at code 0 between them, and every code at tt is within 0.1 mV of the operating-point search. The step from 15 to 16, where 15 units switch off, still reads 0.1 to 0.17 mV larger than that search, at every corner.
- With the default truncation tolerance the transient stopped at clock edges after a NaN from the npn13G2 temperature limiter, on xnn, the last npn of the netlist, as in the taps bench. trtol=1 and reltol=1e-4 let it run at every corner. Gear integration alone stopped sooner, at 33 ns.
- The error sampler read -41.65 mV at 3 sigma on the deck of f48e885 (see Model). To find the cause we stepped the area of one device at a time by the kit's 10 % sigma, or one resistor by 1 %, with every other device nominal, and bisected the offset on the bench's own deck (design decks, not part of the project). A preamp input device moved it by 3.80 mV, a master data device by 4.08 mV, a master hold device by 1.59 mV, one preamp tail (a single m = 5 instance) by 2.31 mV and a slave data device by 1.10 mV. A preamp load moved it by 1.54 mV a percent, and the kit gives that 1 um by 0.7 um resistor 1.8 % sigma. Together these give about 10 mV of sigma, against 12.6 mV over the bench's 30 samples. The input pair and the master's data pair dominated, and the master's offset reached the input through a preamp gain of only 0.74.
- Splitting the input pair was ruled out by its load on the summer. With two devices a side its input capacitance rose from 4.6 to 8.5 fF a side (AC at 5 GHz, master tracking), where we hold it to 1.5 times the old figure, and the data samplers give 78 fF a side each. The pair stays one device a side at 0.25 mA, where its own emitter resistance adds less to the area draw (3.23 mV per device). The standing tails are now ten separate 25 uA units a side, the loads 350 ohm wide resistors (0.3 %), and the master has three data and two hold devices a side with wide 375 ohm loads. The preamp gain rose to 0.905, and the input capacitance is 5.2 fF a side.
- Three data bases a side put the preamp's output pole at 7.8 GHz (0.65 of the DC gain at 10 GHz, 0.91 before). A 42 fF capacitor across the degeneration resistor cancels that pole, and the gain is now 0.94, 0.97 and 1.03 of its DC value at 5, 10 and 20 GHz (0.97, 0.91 and 0.81 before). The threshold is set at DC, so the capacitor leaves the DAC's transfer alone.
- With these changes the sampler_th bench at tt gives a mean of -0.72 mV, a sigma of 5.90 mV and -18.44 mV at 3 sigma (samples from -12.10 to +15.57 mV), against the 38 mV allowance (`signoff sim signoff/lestap.toml sampler_th --corner tt` on commit 512014e, schematic). The single-device steps on the new cell add up to 5.3 mV of sigma, of which the input pair gives 4.6 mV. Reaching 12 mV at 3 sigma would need two input devices a side and the capacitance that comes with them.
- With that cell in, the lane's PRBS run at tt stopped at 41.96 of 43.6 ns on a time step too small in the sense npn of the error demux's line start cell, after an npn self-heating limiter had returned a NaN (CI run of f8c0cc0, schematic), while ss_hot and ff_cold ran through. The same deck, run by hand, stopped at 25.36 ns with the node shunts of the block decks (gmin 1e-10 S, rshunt 1e12 ohm), and at 11.56 ns in a tail of the error demux with that sense npn's self-heating switched off, with or without the shunts. With the old cell put back in the same deck, codes unchanged, it ran to its end, and the redesign was taken out again. The CI run of a186845, with the old cell, then stopped on the same npn at 27.6 ns, where tt now trains to boost 7, so the new cell was not the cause (Lane). The redesign has not been run since the lane gained its retry at 3 ps, and it stays out until it has, so the row stays unmet (sampler_th_offset in the pending list).

## Floating taps
- The summer, samplers and tap muxes together had no operating point, with a NaN from the self-heating model first. The taps bench starts from zero with the rails ramped over 4 ns (uic), every source riding on its rail, and the clocks starting at 20 ns, which also gives the tap DAC's reference gate line time to settle.
- With emitter switches alone, idle tap mux tails floated and a 1 ns supply ramp stalled there. Each idle cell now keeps a trickle through a 30 kohm resistor.
- "Timestep too small" stopped the taps transient at CKD edges at tt, ff_cold and two crossed corners. The log always named the last npn of the netlist (a tail in mux B's cell 3), which is only the first device ngspice checks. The cause was a NaN that the HBT self-heating limiter received in a Newton step, and the deselected mux cells had emitter nodes held only by leakage while the clock held one side off.
- A tail cut at its base with 5 or 50 uA tail bleeds, 5 or 10 uA bleeds on the pair emitters and the tail, and the emitter switch with the same bleeds each still stopped at some corner. A deselected cell now keeps its tail on and a dummy npn steers the tail current into vcc. The dummy's base divider is switched by a thick-oxide nMOS, because its drain sees 2.1 V, a diode keeps the off dummy under 1.6 V of Vce, and rhigh bleeds hold the pair emitters.
- The new cell alone still stopped at tt and ff_cold. The taps bench adds a 1 Tohm node shunt, trtol 1 and reltol 1e-4; itl4 100, the Sparse solver and abstol 1e-10 did not help.
- The tap DAC full scale was 22.58 mV at the crossed corner ss_bcs_cold (bcs passives, -20 C). The half-unit current went from 11.1 to 12.5 uA.

## Clocks
- One operating point and a short transient per code took 24 s a code, dominated by the MOS models. The interpolator bench now steps the codes with PWL controls in one transient.
- Every sign change gave a phase reversal, because the emitter node of a pair with no units floated and took 400 ps to pull down. Each mixing pair now has a 50 uA keep-alive tail.
- Q edges put a 30 mV bump on the I output of clk_rx through the shared bias line. Each clock block's bias line now has a 1 pF cap.
- Sign changes settled slowly, because a minimum inverter drove 150 fF of switch gates and the open sign node let the unused tails conduct with the wrong sign. A buffer chain and a pull-up fixed both.
- Unit tail Vce reached 1.64 to 1.70 V at ff_cold. Series tail resistors and a diode level shift fixed it.
- The interpolator's rising crossing drifted up to 3 ps over a run under mismatch, as limiter offsets unbalanced the operating point and the pairs warmed. The phase is now the duty-cycle-corrected edge, the mean of the rising and the next falling crossing less a quarter period.
- A pMOS pull-up and an inverter overshoot put 1.35 V and 1.32 V across sg13_lv devices at ff_cold. An nMOS follower pull-up and a smaller unit inverter fixed both.
- The datasheet gave I and Q at 5 GHz without saying which leads. With Q leading I a higher interpolator code advances the clock, against the sense the CDR assumes. The Clock inputs row now says Q lags I by a quarter period (50 ps), as the lane bench drives it.

## Dividers and demux
- The divider's ibias pin peaked at 0.9525 V at ff_cold from clock kick through the tail junctions, above the 0.95 V the bias block can source. A 0.6 pF cap on the bias line brought it to 0.936 V.
- With one divider chain, no phase centres the odd stream's second demux stage. It takes Q of the 1.25 GHz divider, which leaves 106 ps of hold, instead of I, which left 88 ps of setup.
- The crossed corners note said it ran the crossings that the ranges allow, but ran six, and ff_hot_high (ff, bcs, 110 C, high rails) is not among them. A whole-lane PRBS run there keeps a tail of the 2.5 GHz divider's clock follower above the kit's 1.6 V Vce rating after power-up. No row of the specification sets that rating, and the circuit is unchanged; the note now says six crossings and names this one.

## Summer
- With the kit's HBT self-heating on, the summer and its loads had no operating point, and above 80 C a single npn13G2 already returns a NaN from the temperature limiter in the first Newton step. The tapdac bench sweeps the codes at 27 C first and then at the corner from that solution, and the development deck starts from zero with ramped supplies.
- Stacked NAND gates in the tap code logic left floating middle nodes that stalled the operating point. Transmission-gate selects replaced them.
- An Nx=1 gm pair at 2.5 mA added about 20 ohm a side and gave -3.9 dB. Nx=8 with RE retuned gave -1.0 dB.
- The tap DAC's pMOS reference mirror was too weak and left its npn saturated. It is now w=60u l=0.3u.
- The DAC current was 6 % low at ss_hot because the tail base currents took too much of a 2-unit ibias. The summer takes 3 units.
- Against the real samplers the tap step settled only 79 % in 45 ps with 75 ohm loads, because each sampler input is six devices a side. 40 ohm loads brought it to 95.8 % at tt and 93.9 % at ss_hot.
- The first op bench run of the powered-up lane found 2.02 V across the npn that sinks the cascode base line's current at tt, against vce_max of 1.6 V, because its collector sat on that line at vcc - 0.35 V. A 4 kohm rppd in series drops 0.8 V and leaves the current as it was.
- The tap DACs' reference gate line (nref, 70 unit gates of 4 by 2 um on each DAC) charges from a 100 uA diode, and at ss_hot it stood at 0.288 V at 13 ns and 0.406 V at 25 ns against 0.424 V settled, so in the lane's compared window (11.4 to 25.8 ns) the taps give 31 to 82 % of their step, and the residuals of the CI run of cec154c (-4.40 and -3.22 mV at ss_hot) were read on unsettled taps (see Lane). A mirror that gives the diode 800 uA (64 half units, the unit current unchanged) was tried. With the 60/0.3 um pMOS and the reference npn scaled up eight times, the front end's AC deck at ss_hot had no operating point; with only the output pMOS eight times as wide, pref took about 3 ns longer to come down and nref at 17 ns was still 15.7 mV under its level at 20 ns. A mirror pair of 30/0.15 um, one and eight of them, kept pref's gate area near the old pair's: on the lane's PRBS decks of cec154c cut at 20 ns nref came within 2.1 and 0.3 mV of its level at 20 ns by 14 and 12 ns at ss_hot and tt, and at ff_cold it stood 0.6 mV above it at 9 ns. The tapdac bench then gave 31.65, 30.79 and 32.52 mV full scale and 1.03, 1.00 and 1.06 mV largest steps at tt, ss_hot and ff_cold, and the tapdac bench at every crossed corner met its rows. In the CI run of 9735258 the lane benches with it gave 0 errors in 136 bits at every corner, taps settled across the window (residual drift within 0.35 mV at tap A), model eye agreement of 1.7, 0.7 and 2.2 %, and residuals of +1.34 and -0.85, +4.20 and -1.04, and +2.25 and -1.62 mV at tt (boost 3), ss_hot (boost 5) and ff_cold (boost 4). But the model bench's front-end AC at tt and 110 C found no operating point (dynamic and true gmin stepping, source stepping and the transient operating point all failed), so that run ended in SIGNOFF FAIL, and the reference is back at 100 uA until the AC decks hold their operating point with the faster line.
- The tap DACs' reference line had a start-up kick from commit 92a7f17 (back in commit 5061492) to commit 579f373, and is without it again (see the last item of Lane). A copy of xmpo's current is set against a copy of xmnd's (7.75 units). While the line is short, the excess flows through a diode-connected nMOS into nref, and a follower on the same gate mirrors twelve times the excess into nref, so the kick fades as the line nears its level; once the nref copy wins, an inverter adds three units to the copy and the kick's gate ends about 0.3 V below nref. The figures below come from a development deck of the summer fed by the bias block with the lane's rails and reference (tap A at +31, tap B at 0, shortfall of the tap output against its value at 30 ns, schematic, run by hand and not committed), unless a run is named.
  - A follower kick that two inverters switched fully on, in the manner of the bias unit's kick, overshot the line by 19, 34 and 53 % of the tap current at ss_hot, tt and ff_cold. The comparison node needs about a nanosecond to swing once the two copies are within a few percent, and the kick charges the line by 50 to 100 mV/ns meanwhile. A kick whose current follows the excess has no such lag to make up for.
  - A fraction of xmpo's current cannot come from a narrower pMOS. In the kit's model a single 60 um finger (xmpd, xmpo) carries 97 uA where a 7.5 um one carries 101 uA at the same bias (ss_hot), and a 1 um finger carries 15.1, 17.5 and 19.2 % of the 60 um one at ss_hot, tt and ff_cold. The comparison therefore runs at the full 100 uA with a 60 um copy, and the kick's share of the excess is set by the follower's ratio instead. Eight units against it left the balance 2 to 3 % below the settled line, because the sense node sits about 0.3 V above nref; 7.75 units brought it within 0.4 % of the line at tt.
  - The switch that turns on the hysteresis units first sat between their sources and vss. When it closed, their sources fell by about 0.3 V and coupled 3 mV into nref through their gates, 3.6 % of the tap current at tt. It is now in their drain.
  - With the cell in, the tap current at 11.4 ns, the start of the lane's compared window, stood 7.56 % short at ss_hot, 2.14 % above at tt and 0.23 % above at ff_cold, and at 13 ns 0.59, 1.92 and 0.09 % above. The largest overshoot was 2.4 % at tt and 8.4 % at ff_cold, and when the kick latched off (13 to 15 ns at tt) nref stepped down by about 3 mV through the gates of the kick devices. A ratio of 16 overshot the line by 6 % at tt and 13 % at ff_cold. The 1 % aimed at by the start of the compared window is not met at ss_hot, where the third 60 um gate on pref, the comparison's copy, makes pref come down about 1 ns later (0.474 against 0.414 V at 8 ns), and the kick with it.
  - A second cell (commit 7888647) took the copy from its own 100 uA copy of the summer bias and diode, which kept pref as fast as without the kick, put the copies' drains under an nMOS cascode and made the kick devices 2 um wide with a ratio of 10. In the development deck it stood 3.60 % short at ss_hot, 1.51 % above at tt and 1.12 % above at ff_cold at 11.4 ns, and in the lane bench at ss_hot (`signoff sim`, commit 7888647, schematic) a tap unit's current was 2.79 and 2.75 % short of its end-of-run value at the first compared bit in taps A and B, the residual drifts +0.099 and -0.976 mV, both kick gates 0.127 V at the end, and the residuals +2.424 and -1.489 mV at boost 4 (eye 197.87 mV and 0.815 UI, 0 errors in 136 bits, model within 0.3 %, lane power 202.6 mW). But the front end's AC decks found no operating point with it at tt and 110 C, with node sets from a 16 ns power-up and with or without node shunts (model bench of commit d3c43fe, and the same deck by hand), so it is not in the design. A 10 or 20 fF capacitor from the inverter's output to nref, to give back the charge that the kick's gates take at the latch, pushed nref up by 2 % at ss_hot before the sense node fell, and is not in either.
  - The kick is off in every DC solution. The tapdac bench (`signoff sim -j 1`, commit 5061492) gave 30.06, 30.20 and 29.60 mV full scale and 0.98, 0.98 and 0.96 mV largest steps at tt, ss_hot and ff_cold, the same as without the kick, with every mismatch sample met, and the crossed corners (`tools/crossed_corners.py --benches tapdac -j 1`, same commit) met every row, the smallest full scale 25.27 mV at ss_bcs_cold and the largest step 1.127 mV at ff_wcs_cold. In the tapdac deck's operating point, run by hand with a 0 V source in each drain (the cell of 92a7f17), the kick follower carried 26, 36 and 110 pA and its diode 167, 41 and 23 pA at ss_hot, tt and ff_cold, far below the 100 nA allowed at ss_hot, with the kick gate at 0.128, 0.104 and 0.090 V against nref at 0.431, 0.408 and 0.378 V.
  - The front end's AC decks take their operating point from node sets of a power-up run, and the model bench of commit 92a7f17 at tt lost it at 110 C, as the 800 uA mirror had: the 4 ns power-up left the kick on (nref 0.264 V, kick gate 0.74 V), and gmin stepping, source stepping and the transient operating point all failed on a NaN in the HBT self-heating. Run by hand, node sets from a 12 ns power-up (kick off) failed the same way, and so did the cell without its hysteresis or without its cascode, while a 1 Tohm shunt on every node with gmin at 1e-10 S let source stepping find the point from either set (nref 0.3953 V, kick gate 0.127 V). The power-up for the node sets now runs 16 ns, past the kick, and a deck whose operating point fails runs once more with the shunts (commit d3c43fe). The model bench at tt (`signoff sim`, commit 5061492, schematic) then found every front-end operating point: the deck at 110 C failed its first try (225 CPU-seconds) and converged by source stepping with the shunts, and the bench met its rows with 0 errors in 2,000,000 stress bits and a jitter tolerance estimate of log10 BER -35.7 at worst over the codes that pass the boost choice. The op bench at tt ran only with the cell of commit 7888647 (`signoff sim`), and gave 1.468 V largest Vce and 1.202 V across an sg13_lv device, as before the kick. The lane bench at ss_hot (`signoff sim`, commit 5061492, schematic) read a tap unit's current 6.56 and 6.52 % short of its end-of-run value at the first compared bit in taps A and B, residual drifts of -0.044 and -0.993 mV across the window and both kick gates at 0.129 V at the end of the run, with residuals of +2.449 and -1.510 mV at boost 4, the eye 198.07 mV and 0.815 UI, 0 errors in 136 bits, the model eye within 0.4 % and the lane power 202.5 mW. The 1 % and 0.5 mV aimed at are not met at ss_hot.
  - In that run's PRBS vectors a tap unit's current stood 14.2 % short of its end-of-run value at 11 ns, 6.1 % at 11.4 ns, 0.9 % at 12 ns and 1.3 to 1.5 % above it from 13 to 16 ns, before the kick's latch step brought it back within 0.3 % by 25 ns. The line is therefore up by about 12 ns, and what remains short at 11.4 ns is the summer's own bias, which reaches pref only at about 8 ns at ss_hot. With the kick, the lane bench's compared window started at bit 32 instead of 24 (about 12.2 ns), with 198 bits launched so that 136 were still compared (commit 64891ef); it went back to bit 24 with the kick.
- The kick is in again from commit 40c3fbb. The lane's PRBS vectors in the CI run of ef1ea49 (schematic) show what is left. At tt a tap unit's current rises 2.8 % past its end-of-run value by 10 ns, stays 2.1 to 2.3 % above it from 11.7 ns (the first compared bit) to 13 ns while the kick's sense node creeps down from 0.88 to 0.62 V, falls to 1.9 % under it at 15 ns when the kick latches, and is within 0.4 % from 22 ns. At ss_hot the same happens later: -3.0 % at 11.7 ns, +1.2 to +1.8 % from 13 to 18 ns with the sense node creeping from 0.75 to 0.61 V, the latch at about 18.5 ns, -1.25 % at 20 ns and -0.3 % at 25 ns, so the shortfall read at the first compared bit (+0.36 %) hides swings of about 3 % across the window, which is where tap B's drift of -0.78 mV comes from. At ff_cold the kick latches by 10 ns and the current is within 0.4 % from 11.7 ns. Two causes were found. With 7.75 units against the 60 um copy the comparison balances at the settled line, so while the line sits near it the excess is small, the sense node falls slowly, and the kick follower, whose gate is the sense node, keeps feeding the line a little above its level. And when the sense node does fall, about 0.5 V, the gates of the kick follower and the clamp pull nref down. A power-up of the front end at tt with ideal bias and both taps at code 0 (the model bench's state deck of 6c9a69e, run on to 40 ns by hand) gave a latch step of 2.6 mV on nref, about 2.6 % of the tap current, which the line's diode gave back with a time constant of about 5 ns. Not mended.
- Two changes to the kick were tried on that state deck at tt, ss_hot and ff_cold (nref's largest departure from its level at 40 ns between 11.7 and 27 ns, schematic, run by hand, not in the design). Without them it was -2.61, -2.82 and -1.11 mV. A capacitor from the inverter's output to nref, to give back the latch's charge, gave -1.37, +2.87 and -0.43 mV at 10 fF, +1.36, +3.87 and +0.33 mV at 20 fF and +4.23, +4.81 and +1.14 mV at 30 fF: at ss_hot the inverter's output rises while the sense node is still creeping down, so the capacitor lifts the line before the latch, as it had in the development deck. Eight units against the copy, so that the comparison balances below the settled line and the kick cannot hold it high, gave -3.77, -4.33 and -1.81 mV, because the latch then comes while the line is still short, and with 20 fF as well -1.13, +2.40 and -0.41 mV. Neither keeps the line within about 1 mV at every corner, and each would be judged in the lane, whose summer bias comes up later than these decks' ideal units. A comparator that switches decisively at the line's level, with its swing kept off nref, is still to be designed.

- We traced the tap reference's start on a development deck of the bias block and the summer alone, with tap A at +20 and tap B at +5 codes, the tap data held and a unit copy on each nref as in the lane (schematic, run by hand, not committed). It follows the lane: at ss_hot the kick latched at 17.1 ns in both, and a tap unit's current stood 2.1 and 2.2 % short of its end value at 20 ns in the deck and in the lane bench of 9d9401e. Against its value at 40 ns the current stood 2.2 % above at 11.4 ns at tt, 2.1 % short at 15 ns after the latch at 12.2 ns and 0.34 % short at 25 ns. At ss_hot it stood 6.9 % short at 11.4 ns, 2.1 % short at 20 ns and 1.0 % short at 26 ns, and at ff_cold it latched at 8.7 ns and stayed within 0.4 % from 11.4 ns. After the latch the diode alone gives the line back with a time constant of 5.5 ns at tt and 5.7 ns at ss_hot. Two mechanisms set the swing.
  - While the kick is partly on, the line settles where xmnd carries xmpo's current plus thirteen times the comparison's excess. With 7.75 units that excess reaches zero about 2.5 % above the line, so the line is held there with the clamp at about 0.2 uA and the sense node near 0.65 V, just above the inverter's trip. The latch then waits on slow drift, such as pref rising by 1 to 2 mV from 10 to 15 ns at tt while the summer's bias settles.
  - At the latch the sense node falls by about 0.5 V in 2 ns. It couples into nref through the overlap of the kick follower (48 um of gate width), the clamp (4 um) and the drains of the nref copies (31 um), which is 2 to 3 % of the tap current.
- Three cell changes were tried on that deck and are not in the design. A MIM capacitor from a latch signal sharpened by two more inverters to nref, to give the latch's charge back, left the current within 0.3 % from 15 ns at tt with 12 fF, but its edge comes 2 ns before the sense node has fallen, so the line stood 5.5 % high at 12.8 ns. At ss_hot the same capacitor left the line 4.0 % high at 18 ns, and at ff_cold, where the kick latches at 8.8 ns, 2.1 % high at 11.4 ns and 1.0 % at 15 ns. A 2 um switch between the kick's sources and nref, opened at the latch, slowed the charge (61 % short at 9 ns at tt) and then overshot the line by 6.5 %, because the switch's drop separates the clamp from the follower it sets. A clamp and follower of 1 um each, the same ratio with a quarter of their overlap, charged the line more slowly (22 % short at 11.4 ns at ss_hot, latch at 19.7 ns) and still left nref 1.3 % low after the latch at tt, where the drains of the nref copies now give most of the step. No cell change held nref within about 0.3 mV from 11.4 ns at every corner.
- The compared window therefore starts at bit 200 instead of 32 (commit 9d9401e), about 29 ns, with 366 bits launched so that 136 are still compared, and the lane bench prints when each kick latched and how far ahead of the first compared bit. The lane benches of that commit (`signoff sim signoff/lestap.toml lane`, one extra simulator, two corners at a time, schematic) met every lane row at every corner:

  | Figure | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | Boost chosen | 6 | 7 | 7 |
  | PRBS7 errors, bits | 0 of 136 | 0 of 136 | 0 of 136 |
  | Eye height, width | 90.96 mV, 0.850 UI | 105.11 mV, 0.778 UI | 71.09 mV, 0.797 UI |
  | Residuals at tap A, tap B | +2.291, -0.561 mV | +2.002, -1.313 mV | +1.985, -0.712 mV |
  | Change of the residuals across the window | +0.282, +0.251 mV | +0.459, +0.139 mV | +0.204, +0.178 mV |
  | Kick latched (taps A, B), first compared bit | 12.24, 12.23 ns, 28.95 ns | 17.09, 17.08 ns, 28.97 ns | 8.68, 8.68 ns, 28.94 ns |
  | Tap unit current short of its end-of-run value at the first compared bit, largest across the window | +0.16 %, +0.24 % | +0.66 %, +0.75 % | -0.06 %, +0.17 % |
  | Model eye against the transistor eye | 2.2 % | 1.4 % | 1.1 % |
  | PRBS run | 644 CPU-s, 1.76 a bit | 557 CPU-s, 1.52 a bit | 800 CPU-s, 2.19 a bit |
  | Lane bench wall time | 19 min 2 s | 17 min 28 s | 21 min 53 s |

  Each residual is printed with three terms that add up to it. The first is the model's own residual with its codes frozen (`residual_a_model_mv`), from the boost choice's fit over four PRBS7 periods. The third is the tap's drift (`residual_a_tap_drift_mv`): a unit current that departs from its end-of-run value by a mean fraction d over the compared bits moves the tap's share of h by d times that share, and the share (`residual_a_tap_share_mv`) is the model's residual less its residual with both tap weights at zero, which is the trained code times the LSB into the load as far as the tap step has settled (21.84 mV for +23 codes at ss_hot, against 23 x 0.98 mV x the settled share). The second (`residual_a_h_difference_mv`) is what is left, the lane's h at that position less the model's, with the lane's untapped h read as its residual less the tap's share scaled by 1 + d, since the lane runs no PRBS with the taps at zero. At tap A the terms were +0.785, +1.514 and -0.008 mV at tt, +0.771, +1.279 and -0.048 mV at ss_hot and +0.634, +1.349 and +0.001 mV at ff_cold. At tap B they were -0.170, -0.390 and -0.002 mV, -0.386, -0.920 and -0.008 mV, and -0.217, -0.495 and -0.000 mV. The later window costs 200 to 280 CPU-seconds more for each PRBS run than the 198-bit runs of 579f373 (389, 353 and 523 s at tt, ss_hot and ff_cold), because the 168 bits added come after the power-up, where the run steps fastest, and each lane bench stays under a third of its 60 minutes. With the taps settled the residual at tap A at tt rose from +2.084 to +2.291 mV, most of it in the h difference, so it has 0.21 mV of margin.

## Bias
- A plain nMOS reference mirror was off by 4 to 14 %, because its two devices sat at different drain voltages that moved in opposite directions over the corners. A low-voltage cascode mirror holds it within 0.5 %.
- With 100 um fingers the pMOS outputs needed 0.2 V more Vsg and lost 4 % at 0.95 V at ss_hot. Fingers are 10 um.
- Spare bias outputs left open made floating nodes in the lane. The bias block has exactly as many outputs as the lane uses.
- The first bias block could not start the lane from power-up, because its shared pMOS gate line (about 2.6 nF) settled in about 10 us. Small 1:1 pMOS mirrors, one for each output with its own diode, settle fast, but they erred by 5 to 15 % over a 0 to 0.95 V pin, because the diode sits at Vsd = Vsg while the output sits at vdd - Vpin. Matched pMOS cascodes, biased 1.8 kohm x 100 uA below the mirror gate, hold both mirror devices near 0.13 V, which brought the error to 3 to 6 % over the whole 0 to 0.95 V sweep.
- The per-output mirrors still took about 5 ns to start, because every pMOS gate rides up with vdd during the ramp and only the 100 uA sink pulls it back. A detector in each cell pulls its gates down until the cell carries about two thirds of its sink current, and a comparator-controlled follower charges the shared nMOS gate line until it is 20 to 40 mV below the reference gate. Every output without a decoupling cap now settles within 1 % about 6 ns after the ramp.
- Two variants with 0.2 um pMOS cascodes had no operating point at ss_hot. The cascodes are 0.15 um long.
- With one cell for each 100 uA output the block held 806 MOS devices against 560 in the rest of the lane, and the whole lane ran about 40 % slower a nanosecond. Each block's ibias pin now has one cell whose devices are scaled by its unit count (m), 350 MOS devices in all.
- With the m-scaled cells the block has no DC operating point with the ss models, at 110 C and at 27 C, where the unscaled cells had one. The lane needs none, and the bias bench runs only transients: a power-up for settling and a second power-up with one pin held at stepped voltages for the compliance.
- At ss_cold every line with decoupling (the error sampler's 1.2 pF, the interpolators', clock receiver's and clock buffers' 1 pF, the dividers' and demuxes' 0.6 pF) charged at about 0.1 V/ns from its 200 uA once the units started, 6.7 ns into the run, and was still 0.2 to 0.3 V short at 11 ns, where the op bench starts recording. Tails nearly off left the error sampler's follower tails at 1.89 V and the interpolators' limiter tails at 1.61 V. A beta helper in the blocks' reference does not fit, because it lifts the diode's collector to two Vbe plus the degeneration, about 1.6 V, above the 1.14 V rail of the pMOS that feeds it, and the reference cell has no supply pin. Each decoupled output of the bias block now has a start cell. A pMOS kick from vdd charges the line from the end of the ramp, long before the units start, and a replica npn on the line, whose pMOS copy works into a 68 kohm rppd load, turns the kick off 60 to 130 mV below the line's final level. A second copy adds hysteresis, so the kick comes back only if the line falls 120 to 190 mV below that level. Once off, the kick's gate is at vdd, and the line gives the cell at most about 0.1 uA (the replica's base and the kick's leakage, 0.05 % of a 200 uA line, in a DC sweep at ss_hot).
- A first start cell latched its kick off, so that nothing would watch the line afterwards. The latch came up in the wrong state during the ramp, because every node with a pMOS drain rides up with vdd, and moving the latch's polarity only moved the problem to the other node. The cell has no latch now, and the hysteresis keeps clock kicks from turning it on.
- A cap that held the sense copies off during the ramp delayed the sense by about 1.5 ns, and the line overshot its final level by 90 mV at tt. The cap was removed and the three sense pMOS were made small (1 um by 0.13 um).
- With an nMOS threshold gated from vdd the kick turned off above the line's final level at -20 C, because the nMOS current grows with cold and the replica's does not. An rhigh threshold turned it off 25 mV below the final level at ff_hot_low and 105 mV below at ss_hot. The threshold is now rppd, the same kind as the replica's emitter resistor, which holds the trip at 60 to 130 mV below the final level over the sign-off and crossed corners.
- Still open: the nMOS sinks sit 0.2 to 0.3 V from the edge of saturation, so cascode DIBL gives about +-2 % of error that changes sign between ss and ff.

## Logic
- The first RTL summed votes and searched the two largest taps through serial chains, a 12.1 ns path against the 6.4 ns word. Balanced popcounts, phase-detector votes registered in place of the input word, and a pipelined LMS, checker and tap choice brought the synthesis estimate to 5.76 ns on the slow Liberty.
- A failed training cleared the pulse read-out. It is cleared only on start.
- Reading each pulse level as the first code under 50 % gave one code (5 to 6 mV) of resolution, too coarse for echoes of 2 to 4 mV. Levels are the sum of the counts over the sweep, at 1/32 code.
- Pulse-mode lock at -200 ppm failed from 20 of 64 start phases on the model. After an early overshoot the data sample lost the cursor, the votes stopped, and the integral path, wound the wrong way, carried the phase off. Voting from the edge samples instead was wrong, because with a 0.85 UI window the edge sample after the cursor sits on the falling side. A pulse word's vote now counts twice, a word that has lost the cursor votes early, and the integral holds up to 3/4 code a word.
- The window scan stopped at 28 codes, narrower than the 0.90 UI window at boost 6. It goes to 31 codes.
- A '1' window that filled the 31-code scan ended training in status 4. An equalized pulse is about a UI wide at zero, so on the lane's parameters this refused boost 3 to 7 at tt and ss_hot and the lane ran at boost 2. Widening the scan is no cure, since past 32 codes the other half-rate slot reads the pulse. A full scan now places the data sample at 16 codes and training goes on; status 4 is left for a '1' that both data samples of a clock period read.
- With no votes during the window scan, the integral alone moved the edge 10 to 13 codes in the first 50 to 80 words at +-200 ppm on the model. In pulse mode a word moves at most one code and the excess of a vote that runs with the integral is dropped, so the integral settles well above the offset (0.62 against 0.41 code a word). The integral is now loaded with the codes moved over the last two 256-word blocks when the votes stop.
- The held edge kept the limit cycle's excursion at the instant the votes stopped (about +-2.5 codes), so the threshold sweep's sampling instant spread over about 6 codes across start phases, against 1 code while the scan still voted. On the nominal pulse, where h2, h3 and h4 are close, 15 of 192 start phases in `make logic-all` then chose another tap order or k = 4 for tap B (all trained). The votes now stop on the first early vote after a late one, the same point of the limit cycle from every start, which left 4 such misses.
- With a '1' window of a UI or more, LOCK at -200 ppm slipped a UI at a time and ended in status 3 from 7 of 16 start phases, because every edge sample inside the '1' votes late and only the 4 codes before the lock point voted early, less than the loop's overshoot. The data sample locks 6 codes after the edge now.
- Boost 7 at ss_hot ended training in status 5 (period) where the cursor lies beyond the threshold DAC. On the model at the parameters of the ss_hot model bench of 9823780, the '1' window there is 1.42 UI (-0.78 to +0.65 UI about the peak). The data sample, placed 16 codes after the edge, swings with the limit cycle from -0.21 to -0.35 UI, and at the early end the bit after the cursor reads '1' too. That happened in 3 of the 64 words of the cursor check, which allows 2, so training ended in PERIOD although the period was right. The tracker now lets a '1' on the bit after the cursor through, and the sweep then finds the cursor at 198.9 mV (31.7 codes) and training ends in status 7. Over the lane's start phase and 8 others at 0 and +-200 ppm (27 runs) the old tracker ended in status 5 in 10 runs, in 7 in 11 and in 4 (wide window) in 6. The new one ends in 7 in 21 and in 4 in the same 6, where the held edge puts the data sample early enough that both samples of a clock period read '1' in PLACE. A check of the cursor against the DAC's top code during PLACE was tried and dropped, because the placed sample (-0.34 UI) sees the cursor below the top code and only the sweep's mean instant (-0.27 UI) sees it above.
- With the error latch at -41.65 mV (3 sigma of the sampler_th bench at tt), training at ss_hot boost 7 ended in status 1, no signal (logic bench of ac42a20, model on the ss_hot parameters of 146d058). The signal detector compares the summer's rest at -V_DC, -34.7 mV there, with a fixed threshold of -4 codes (-25.1 mV), and the error latch's offset adds to that threshold, so any offset below -9.6 mV reads every rest as signal. The threshold sweep cancels the offset, but the detector did not. The detector now finds the rest first, as the code at which half the error bits read '1', and calls it signal when, 4 codes above that code, at least 12 of 32 words hold a '1' and none holds more than 4, so the offset cancels. A failed look moves the phase half a UI, because at boost 1 a pulse sampled half a UI from its peak stayed under the threshold from some start phases. The case trains with the taps and threshold of its zero-offset case and has left the list of misses, and an idle line with the error latch at +-41.65 mV ends in status 1 (logic bench of e65f700, 65 cases, no failure). With the error latch at -41.65 mV the boost sweep from start phases 0 to 56 in steps of 8 trained at no code at tt, ss_hot and ff_cold on the parameters of 146d058 before the change, and at boost 1 to 7 from all 8 phases after it, as at 0 and +41.65 mV. Boost 0 trains at no phase either way.
- With both edge latches at +6.98 or -6.98 mV, training at ss_hot boost 7 from start phase 0 ended in status 4, wide window (same run). Pulse mode locked the edge at code 1 instead of 5, for either sign, and the placed data sample then found the 1.42 UI '1' on both samples of a clock period. The offset's own shift of the crossing is under a code, so the 4 codes come from the lock's spread, which the window scan at this code already shows from some start phases without an offset. From the lane's start phase both cases trained with the zero-offset taps. Both train since the window placement below, and have left the list of misses (logic bench of e65f700).
- Boosts 6 and 7 ended training in status 4 (wide window) from some start phases at ss_hot: from 4 and 22 of 64 on the model with the ss_hot parameters of the model bench of 146d058, and from 12 and 37 with both data latches offset by -6.98 mV (3 sigma). The trace of boost 7 shows the '1' window filling the scan (1.42 UI, 45 codes). PLACE put the data sample 16 codes after the held edge, but the edge had moved 0 to 5 codes earlier since the start of WINDOW, because the held rate is loaded from the codes moved over the last two blocks of LOCK and these still carry part of the lock's approach. In the failing runs, 15 of them after a move of 3 to 5 codes, the placed sample sat at -0.36 to -0.45 UI of the pulse's peak, so the bit after the cursor, 1 UI later, still lay inside the '1' window, which ends at +0.65 UI, and 6 or more of the 8 words held two '1's. The window scan now also keeps the first offset without a second '1' and places the sample 8 codes after it, or halfway from it to 32 codes, and no earlier than 16. Boosts 6 and 7 then trained from all 64 start phases with the data latches at 0 and +-6.98 mV, and at +-200 ppm, and every code that trained before still trained from all 64 at tt, ss_hot and ff_cold (`make logic-all` and the boost sweep on d155fd5). The later sample raises the cursor in the sweep by 1 to 3 threshold codes at boost 7, to 18.8 to 19.9 of the DAC's 31 codes at the three corners; on the ss_hot parameters of 9823780, from before the gain cut, it pushed boost 6 past the DAC (status 7 from all 64 start phases, where 60 trained).

- Training was set on a model loop that left the deserialiser out. Holding every word back 2 words in the model (`+deser_words`), as the CML 1:4, cml2cmos, the CMOS 1:4 and the registered gearbox will, boost 7 on the ss_hot parameters of `tests/cases/model_ss_hot.txt` trained from 61, 64 and 9 of 64 start phases at 0, +200 and -200 ppm (RTL of ded9659, the start sweep's cases run six at a time on the model of cebaba8), and the logic bench failed 10 of its 89 cases. At -200 ppm the lock slipped a UI at a time and ended in status 3. The trace shows the loop reaching the lock point from the late side, where a '1' window of 1.42 UI gives 26 codes of late votes, at its whole code a word plus the offset's 0.41, and running past the 6 early codes before its first early vote took effect, with the integral wound the wrong way. A half-code pulse-mode step alone trained from 35 of 64 at -200 ppm, and a smaller step of a quarter code from 4, because it no longer outran the drift while the integral was still wrong. The half-code step with the lock 8 codes after the edge trained from all 192 start phases but from 55 of 64 with the data latches at +6.98 mV at -200 ppm. With 10 codes the 0.45 UI window at +200 ppm no longer locked, because its late side had shrunk to 4 codes, and a word whose data has lost the '1' now votes late where its edge word still holds it. A start sweep on the nominal parameters then swapped taps A and B (k = 2 and 3, whose heights are within 0.2 mV there) from 2 of 24 start phases, because the held rate counted over the ends of two blocks carried the limit cycle's +-2.5 codes into the window scan, which put the sweep's instant 4 codes later at start phase 40. The held rate is now the change of the blocks' mean codes. All cases of the logic bench pass, and the start sweep trains from every start phase at ss_hot (`doc/model.md`).

## Model
- Changing the frequency offset moved every symbol by its index times the change of UI, so the stress run's sweep drove the wrong phase. The first stress runs still read 0 or 71 errors, because the figure came from the logic's PRBS checker, which restarts its count at each new lock. The far end now keeps its phase across a change of offset, and the stress figure is the model's own count of decisions against the symbols sent (7,792 errors before the fix).
- The first runs at boost 4 ran at 7, because the model followed the RTL's reset value and the bench wrote it back. The bench checks that the boost written reaches the model.
- The waveform output stepped the taps at the wrong time; a known-answer test caught it.
- Filter corners above a quarter of the sample rate ring near Nyquist under the bilinear transform. The model stops with an error on such a corner.
- The first latency measurement counted the limit cycle's own runs of moves. It uses the mean code path over 64 phase steps.
- Two model runs started together in one checkout built into the same folder and broke each other (compiler killed, segfault). Each run builds in a temporary folder of its own under `build/model`, removed afterwards.
- The model's '1' window counts every stretch of the isolated pulse above zero. At boost 5 a '1' raised for 2.2 UI gave a 1.4 UI lobe and echoes, not a wide lobe, so the wide-window case runs at boost 0, where the 2.2 UI are one lobe (the model prints the rising and falling crossings around the peak).
- The pad pulse of a single power-up run drifted about 1.5 mV/ns 5 ns after the ramp. The pulse run holds a second copy of the front end whose line stays at '0', and that copy is subtracted.
- The model's eye at the summer was 25.3 % above the transistor lane's at ss_hot in the CI run of 95d8228 (105.7 against 84.3 mV at the same instant; 9.0 % at tt, 5.9 % at ff_cold), against the 20 % of the agreement row. Two causes were found. The CTLE and summer were linear fits from AC, while the transistor front end compresses: through the step at boost 7 the linear filters overshot the transistor summer by up to 94 mV at ss_hot. And the front-end decks ran on ideal 100 uA bias units while the lane's bias block gives 95.5 % of that at ss_hot. The run above is the first attempt. Attempt 2 added the swing limit L tanh(x / L), fitted to the step (L = 0.221 V at ss_hot, step misfit 16.5 to 1.9 mV rms); on that run's saved waveforms and codes it moved the model's eye only to 103.1 mV (22.3 %), because the eye's inner levels sit where the compression is slight. Attempt 3 fed the front-end decks with the currents that the bias block gives each pin at the same conditions, from a power-up run of the bias block alone; with both, `signoff sim signoff/lestap.toml lane --corner ss_hot` gave 19.1 % (101.2 against 85.0 mV), which meets the row with little margin. The rest of the gap is a main cursor about 8 % larger in the model (h0 75 against 68 mV at ss_hot on the saved run), not yet traced.
- Once the taps had settled, the lane still left about +2 mV at k = 2, because the transistor post-cursor there is smaller than the model's. At ss_hot, boost 4, with both taps at zero, the lane gave h2 = -14.4 mV where the model gives -17.2 mV, with h0 122.6 against 122.9 mV. At tt, boost 3, it gave -9.1 mV against -10.2 mV, so the model overstates h2 by 16 and 11 %. The model's linear filters give -25.3 mV at ss_hot, so the transistor front end takes the near post-cursor down to 0.57 of its linear size and the model's limit to 0.68. The limit itself is not the cause. A step at boost 4 at ss_hot fits L = 218 mV against 219 mV from boost 7, and the lane's PRBS levels, binned against the model's linear level, follow L tanh(x / L) within 5 mV. A lower summer pole, which the step fit prefers slightly, makes h2 larger, not smaller. The likeliest cause is compression inside the CTLE stages, which a static limit at the summer cannot reproduce. A lower boost does not help: the ss_hot deck at the codes that the model trains at boost 3 (tap A at +12 codes, tap B at +1 at k = 3, model residuals -0.30 and -1.06 mV), read from 30 ns, gave +2.38 and -1.62 mV, the same as at boost 4 with a tap step a third smaller, and an eye of 172.4 mV. Not mended. With the compared window from 30 ns the residual at k = 2 reads +2.39 mV at ss_hot, but the taps are still about 2 % short there on average, so the fully settled figure is about +2.7 mV, beyond the row by about 0.2 mV, and the PRBS run's integration setting is known to move the residuals by up to 0.53 mV.
- A third attempt at the k = 2 post-cursor looked inside the CTLE stages. Static limits L tanh(x / L) at either stage output, at the summer or before the summer's pole, tried on the pad waveform of the lane's PRBS run at ss_hot (boost 4, taps at zero), gave no h2 smaller than -15.7 mV without taking h0 below 120 mV, and all left h1 at -5 to -12 mV where the transistors give -1.4 mV. A PRBS run of the front end alone at the same corner and boost, with both stage outputs saved, showed each stage acting as an emitter-degenerated pair whose tail current limits its output, so it loses its boost before its low-frequency gain. Such a pair met the first stage's output within 0.95 mV rms at a limit of 0.40 V (1.67 mV for the best static limit, 3.96 mV linear) and the second stage's within 2.30 mV at 0.35 V (5.17 and 13.95 mV). A model built that way, with the limit fitted to the step at both stage outputs and the symbol response taken as the stages' best linear fit over a periodic PRBS7, brought the model's h2 within 5.2 and 5.5 % of the lane's at ss_hot and tt (18.8 and 11.7 % before) on the step and PRBS decks of the CI run of cec154c, while h0 moved from 0.2 % above to 2.1 to 2.6 % below the lane's. It also moved the model's boost choice from 4 to 6 at ss_hot and from 3 to 5 at tt, where the lane's ISI depends strongly on the pattern: one PRBS deck at the new ss_hot codes gave 0 errors, residuals of +1.42 and -1.86 mV read on unsettled taps, 0.684 UI of eye width against 0.816 and a model eye error of 15.1 %. It is not in the lane benches yet, because the choice of the higher codes has been checked in that one run only and ff_cold has not been refitted; the residual rows stay open.
- The model bench ran its stress run and jitter tolerance estimate at its own choice of boost code, which was not the lane's at ss_hot in the CI run of d3af916 (model bench 5, lane bench 4). Boost 5 left +1.40 mV in the model bench and +1.56 mV in the lane bench against the choice's 1.5 mV, so the two parameter files fell on either side of the cut. Taking the lane's code would make one bench print from another's result. The model bench now runs both at every code that the choice's filters let through and reports the worst.
- The jitter tolerance estimate took the model's loop latency figure (5 words at ss_hot, boost 5) as the words between the word its loop sees and the move, but the model counts from the first word after a phase step to the first word with a moved code, which is 2 for the budget's loop with no latency at all. The estimate so ran a loop 2 words slower than the model's, whose phase swung to 0.33 UI instead of 0.21 UI, and read log10 BER -7.34 where the model's own lag gives -106.1. The budget now takes 2 words off, and a test drives its loop with a phase step and reads it the way the model does.
- The model bench's front-end AC at the far ends was mended by holding the whole front end at its power-up state for the summer's response (commit 40c3fbb). Every node voltage of the state goes in as a source behind 1 GH, which the AC from 10 MHz never sees, so Newton solves each device with its terminals fixed and the samplers' latches and the kick's hysteresis have no second state to fall into. Run by hand on the failing decks of the CI run of 978c09a, the held deck converged at both far ends in 27 and 47 CPU-seconds. A first try held only the nodes and left the npn13G2 thermal nodes free, and the electrical pins then carried up to 142 uA at the summer's output. The self-heating had reached only about 60 % of its final rise in the 16 ns power-up (21.8 K at the summer's output devices where about 30 K is final), and the free thermal nodes took that up. Holding the thermal nodes too gives the response about the state as the power-up left it, and the largest electrical pin current shows how far that state is from rest (about 3 uA at most in those decks). On the ss_hot corner deck the held summer response at 10 MHz and 10 GHz was within 0.07 and 0.75 % of the one from node sets. The pads and both stages at each code still come from node sets without the samplers, since the boost code moves the stages' tails away from the state, and that deck converged at every code and end. The step deck, a transient from node sets, failed its first try at ss_hot and converged on the second with the node shunts.
- The model bench of 40c3fbb at ss_hot then stopped at its cold end (-20 C): the held summer deck carried 53 uA into the kick's sense node, which was falling through its threshold at 16 ns (see Summer). The power-up now runs 24 ns (commit 6c9a69e), and the largest electrical pin current was 0.72, 1.60 and 0.51 uA at ss_hot's corner, cold end and supply end, and below 0.35 uA everywhere at tt and ff_cold (model benches of 6c9a69e, `signoff sim`). Every held deck must stay below 10 uA.
- With the first stage's gain cut, the model benches of 40c3fbb and 6c9a69e read a jitter tolerance of log10 BER -10.17 and -8.62 at tt and ff_cold (boost 1), and before the next change -6.39 and -3.05 at boosts 6 and 7. Two causes were found. The estimate centred the jitter on the phase of least BER, which far below 1e-12 is set by the noise tails and sat at -0.22 to -0.25 UI at boosts 6 and 7, near one wall of a bathtub open from about -0.38 to +0.21 UI, so the loop's 0.21 UI of tracking error ran out of the eye on that side. The centre is now the middle of the run of phases at or below 1e-12 about the least, and boosts 2 to 7 then read -17.9 to -36.1 at ff_cold. And boost 1 trains to an eye of 22.7 to 24.7 mV with the cut (boost 2 to 41.5 to 48.3 mV), whose bathtub never reaches 1e-12 (-11.4 and -9.4 at its centre at tt and ff_cold). The boost choice now also passes over a code whose trained eye is below the eye-height row's 50 mV (commit 101efce), which such a code could not meet in the lane, so codes 1 and 2 are no longer among the codes judged.
- The model bench's loop latency run trained from start phase 0, where the sweep had trained from the lane's phase, and at ss_hot boost 6 ended in status 4 there, so the bench stopped with no latency for that code. The latency run now starts from the sweep's phase, where every code from 1 to 7 trained at ss_hot with a latency of 5 words (4 or 5 from phase 0).
- Both data decisions took the parameter file's `sampler.offset`, the nominal offset of a symmetric sampler (about -0.0006 mV), and the edge and error latches took none, so no case or run saw an untrimmed latch. Each latch now carries its own offset (commit b072b33), and the logic bench trains with each group at 3 sigma.
- `tests/cases/model_ss_hot.txt` still held the parameters of 9823780, before the first CTLE stage's 9.5 dB cut, so cursor_beyond_dac_ss_hot ran on a front end that is gone. On the parameters of the ss_hot model bench of 146d058 the cursor at boost 7 is 100.4 mV at the sweep's instant, and the case trained. The file is remade from that run, and the case now raises the summer's gain until V_DC is 100 mV (about the 9.5 dB given back), which ends in status 7 as before. At 104 mV it ended in status 4 instead, as boost 7 at ss_hot does from some start phases with its 1.42 UI '1' window.
- The error sampler's offset had never been measured and was estimated from device counts at about 4 mV sigma. The sampler_th bench at tt (30 samples, on the deck of f48e885) gives a sigma of 12.6 mV and -41.65 mV at 3 sigma, with one sample at -38.3 mV, close to the end of the first search span of +-40 mV. The span is now +-100 mV, and that sample read the same. That is more than the 38 mV that the threshold DAC's reach allows. A redesign read -18.44 mV but is not in the design (failures note, Samplers), so the row is listed as unmet.
- With the 2 words in the model, the jitter tolerance estimate of the model bench (a stretch row) went from log10 BER -16.11, -16.29 and -17.06 to -2.47, -1.82 and -2.19 at tt, ss_hot and ff_cold (`signoff sim` of the model bench on 43ca1db, and the same in the CI run of b49db4c, against the CI run of 1c79d15). Data mode is unchanged. The model now reads 4 to 9 words of loop latency from code to code, mostly 7 or more, and the budget's bang-bang loop with 5 or 6 words of lag swings 0.33 to 0.40 UI peak under the 0.3 UIpp at 4 MHz, where 3 words gave 0.21 UI. A half-code step in data mode leaves 0.25 to 0.28 UI (the budget's loop alone), so the row is out of reach of the loop gain while the deserialiser's 2 words stand. Not mended.

## Lane
- The lane's PRBS run at tt stopped at 27.6 of 43.6 ns on a time step too small in the sense npn of the error demux's line start cell, after an npn self-heating limiter had returned a NaN (CI run of a186845, schematic, boost 7). A rerun of that deck with the start cell's nodes saved shows every node of the cell and the bias line at rest to 0.5 mV up to 27.5 ns, so the stop is numerical. The same deck stopped there too with gear at 4 ps (29.96 ns) and with the block decks' node shunts (25.36 ns on the deck of f8c0cc0), and with that npn's self-heating off the stop moved to a demux tail on the same line. Trapezoidal at a 3 ps limit ran to the end. A PRBS run that fails is therefore made once more at 3 ps, and the bench prints the limit that its figures come from (prbs_step_limit_ps). In the CI run of 1c79d15 the tt run stopped at 4 ps again and ran through at 3 ps, and ss_hot and ff_cold ran through at 4 ps.
- The stand-in lane failed its operating point once real blocks were mixed in, because the stand-ins divided by v(vdd), which is zero at the first iteration and during source stepping. The stand-ins now use fixed logic thresholds.
- A stand-in divider sat at its metastable operating point and never toggled. A 10 uA offset in the behavioural latch breaks the symmetry.
- The tap step was first measured with both taps at +31, which pulled the baseline down by 46 mV so the pulse never read '1' and the taps never acted. The probe now uses +31 and -31, which leaves the baseline where it was.
- The whole transistor lane has no DC operating point. Gmin and source stepping, the transient operating point, KLU, up to 5000 Newton iterations, node shunts, node sets from converged pieces and self-heating off all failed, while the front end and the back end each converge on their own. Bisection with every removed block's nets driven from ideal sources found the smallest failing case: the summer with one sampler on its outputs. It fails even with the sampler's bias removed, and converges with one npn follower per output in place of the sampler or with gmin at 1e-10. The likeliest cause is the pool of emitter nodes that only junction leakage defines (the off side of every clock-switched pair, and the emitter-switched tails of the CTLE, tap_mux and phase_interp). The reference current has a real source impedance, because an ideal source into a diode-connected npn gives a NaN in the first Newton step, and each CTLE tail switch has a 65 kohm bleed. Neither closed the operating point. The fix is to need none: every lane run is now a power-up transient from zero (`uic`) with the rails and the reference ramped over 2 ns and every bench source riding on its rail.
- A power-up of the whole lane with the first bias block never started. vcc drew 10 to 13 mA against about 75 mA, and CKD never toggled, because the block's pMOS gate line (66 devices of 800 um by 4 um, about 2.6 nF, driven by one 100 uA diode) needs about 10 us to settle. With ramped ideal 100 uA units in its place (a development stand-in) the same power-up runs CKD at 5 GHz by 6 ns and the lane carries PRBS7. The bias block was redesigned to settle in nanoseconds (see Bias).
- After the power-up was added, the phase table's last code found its rising clock edge but no falling one, because the bench clocks now start at 2.5 ns and CKD moved half a period against the code slots. The table's run is one clock period longer.
- The first op run of the powered-up lane stopped on a stress line it could not read, because the op bench named the lane's iref port after itself while the bench connects it to irefpin. The op bench now takes the net on each lane port from the same list that the lane instance uses.
- With the real bias block the lane's clocks reach full swing about 3 ns later than with ideal units, so a pulse launched at 8 ns met a CKD still building up, and the phase table found no clock at 5 ns. The first bit now leaves at 7 ns, the pulse at 9 ns, CKD is read from 11 ns, and the phase table starts at 11 ns.
- The first lane wiring gave the odd demux's second stage a 1.25 GHz clock whose edges fell on its data transitions. Both second stages now take Q of the 1.25 GHz divider, which is clocked by Q of the 2.5 GHz one.
- A parameter function named like the measurement module it imports hid that module inside the parameter code, and the first lane and model bench runs at ff_cold and tt stopped on an attribute error after 17 minutes. The function is measure_all.
- The op bench ran two lane power-ups, one at each boost end, about 12 minutes each. One power-up that writes the codes from boost 0 to boost 7 mid-run took the place of both, and the first such run gave 1.284 V on sg13_lv at tt (xctle1.xmbpk0, a CTLE boost switch) against 1.202 V in the two power-ups, because the extremes took in the write itself: the 20 ps code edges couple into the switch's channel. The extremes are now read over the running lane before the write and from 1 ns after it, on a 1 ps output grid, which is what the two power-ups measured. A boost write in mission mode is not part of the lv_stress row, and its 1.284 V at tt is recorded here, not signed off.
- CI took 46 to 49 minutes against the 30 minutes it should take on 8 cores. The op bench's two power-ups, the interpolator decks without KLU and the model bench's far-end AC at all eight boost codes were the largest costs besides the lane's own runs; one power-up with a code write, KLU, and the far ends' AC at the trained code alone brought the CI run of 7006f6e to 32 min 46 s. Splitting the taps deck into two halves side by side and running the model bench's block runs four at a time then made the next CI run (c679e56) slower, not faster: with more decks at once every deck slowed, the op bench passed its 20-minute time-out at every corner and the lane bench its 40 minutes. Both were taken back, and the op bench's time-out is now 30 minutes, since it took 17 to 18 minutes in the run of 7006f6e. The CI run of b207b90, with the blocks and benches of 7006f6e, ran slower on the same machine (op 24 to 26 minutes, lane 36 to 38) and failed only because the lane bench at ff_cold passed its 40-minute time-out in the last nanoseconds of its PRBS run; the lane bench's time-out is now 60 minutes, which no CI run has tried yet.
- The CI run of 28b7a39 could not be timed, and a profile of the lane, model and op benches at tt (`signoff sim`, the machine otherwise idle) found where the time went. The taps deck took 420 s, a quarter of it in the 20 ns power-up that each of its five runs repeated; the lane's phase table 358 s at a 1 ps step limit; the op bench 488 s of transient and then 169 s of control-language lines, one for each device and window, over the linearized waveforms; each front-end power-up state 92 s, because without a step limit ngspice caps the step at a fiftieth of the 20 ps that the run keeps, 0.4 ps. The taps deck now runs its five cases as segments of one power-up (250 s; the smallest settled share within 0.35 points of the five power-ups at the three corners and the six crossings), the phase table at a 2 ps limit (every code within 0.08 ps of the 1 ps table at the three corners), the op bench writes the node waveforms to a binary raw file and takes the extremes in Python (about 10 s, the same figures at tt), and the state has a 5 ps limit (9 s). The lane decks store only the vectors they use. Left out: a 3 ps limit on the PRBS run took 28 % less time but moved the eye by 1.8 mV and the phase by 0.024 UI at tt, and a 4 ps limit stopped on a NaN in the HBT self-heating limiter at 12.6 ns; dropping trtol 1 and reltol 1e-4 from the taps deck halved it but stopped its runs at tt and ff_cold again; KLU in the AC decks failed on their node sets, and the AC without noopiter took longer; a 2 ps limit on the front-end step moved it by up to 10 mV. With the taps, phase-table and op changes alone (commit dcd4e82) CI took 39 min 54 s, the lane bench at ff_cold 39 minutes of it, on a machine where the same benches had taken 32 min 46 s before. With all of them (commit 31b81d4) CI took 38 min 15 s: 16,500 CPU-seconds, 7.2 of the 8 cores busy on average, so the total work binds and not the order of the benches, and the same interpolator deck that runs in 93 s alone took 287 to 381 s inside the run. The 30 minutes is not met; the largest costs left are the lane's PRBS run at each corner (804 s alone at tt), the front end's AC at every boost code in both the lane and model benches (an operating point by gmin stepping for each code), and the taps deck in three benches at each corner.
- The first search for the delay from a bit's launch to its eye at the summer read the eye over two UI around each whole-UI guess, so a guess one UI late cut the eye at the span's edge and could still win on height. The search measures the eye once more about the whole UI nearest the delay found.
- signoff runs as many benches at once as there are cores and gives each one core, while the lane, model and op benches each ran two to four ngspice side by side, so a CI run held about 24 simulators on 8 cores and the lane's PRBS run got a third of a core. Each bench now runs one ngspice at a time. Run that way, one deck after another (commit 0e9a2e6, `signoff sim`, on a machine busy with about eight other ngspice processes), the lane bench passed its 60-minute time-out in the PRBS run at tt and at ff_cold: the block runs took 35 and 30 minutes (1,981 and 1,762 CPU-seconds, the taps deck 711 and 811, the front-end AC 462 and 168, the phase table 452 and 462), and the PRBS run was stopped after about 25 minutes. The lane and model benches therefore run their block decks on two threads again, the second only on one of three machine-wide simulator slots, and `.ci/run` gives signoff three cores fewer, so at most eight simulators run at once. With two threads (commit 6bef68e, one extra slot) the block runs at tt took 18.3 minutes on the same machine and wrote the same parameter file. With 25 to 30 minutes of PRBS run after them, the lane bench still needs about 45 minutes on such a machine, above the 40 minutes aimed at.
- The PRBS run at tt took 1,421 CPU-seconds on that machine (7.5 a bit launched, 10.4 a bit compared): 16,109 time points, 3.45 Newton iterations a point, no rejected point, and 76 % of the time in loading the device models. The step is set by the 2 ps limit and by the restart after each clock-edge breakpoint (about 620 points a nanosecond), so looser tolerances do not help: abstol 1e-10 and vntol 1e-5 left every lane figure at tt as it was (0 errors in 136 bits, 98.61 mV, 0.891 UI, residuals +0.918 and +0.422 mV, model 8.0 %, phase +0.045 UI) and the iteration count at 3.45 a point, so they were left out. From a 10 ns run of the same lane (613 CPU-seconds), about 30 % of the PRBS run is the power-up to the first bit at 7 ns, 20 % the warm-up to the first compared bit at 12.2 ns (24 lead bits, 8 more before the first word and 19.6 UI from launch to the summer), and 50 % the compared stretch.
- Two cheaper operating points for the front-end AC failed. Node sets from one power-up that stepped through all eight boost codes gave the same AC (the files agreed to 1e-7 at boost 7), but dynamic gmin stepping still failed at codes 7 and 1, which then took 142 and 148 CPU-seconds each against 58 a code in the one deck. Classic gmin stepping (gminsteps=10) failed at the first code, and source stepping and the transient operating point after it failed as well.
- The first CI run with the merged repairs (commit 115d34b, signoff with five cores and three machine-wide extra slots, on a machine that ran the crossed-corner op and bias benches for its first 25 minutes) stopped the lane bench at its 60-minute limit at all three corners, in the PRBS run. The block runs took 24 to 29 minutes of wall time on two threads (2,078, 2,496 and 1,856 CPU-seconds at tt, ss_hot and ff_cold), and the PRBS runs had used 35, 31 and 30 CPU-minutes when they were stopped, against 24 CPU-minutes (1,421 CPU-seconds) for the PRBS run at tt at boost 2 before the repairs. Three runs of the tt PRBS deck to 13 ns side by side gave 789 CPU-seconds as it stands (boost 5, bias block with its line start cells), 764 s with boost 2 on the same blocks, and 680 s with the bias block of commit af98ad5, so the start cells cost about 14 % of the power-up and the boost code little of it; the rest of the rise was not traced. With the PRBS run at more than 35 CPU-minutes a lane bench cannot finish in 60 minutes, however its block runs are spread. CI now gives signoff every core with no extra slots, so no core holds two simulators, and the lane and model benches have 100 and 80 minutes. That CI configuration has not been run before this commit.
- A check run of the PRBS decks that the lane benches of 115d34b wrote, cut at 21 ns and read by the lane's own measurement code, met every row at tt (boost 5) but gave residuals of -7.31 and -4.95 mV at ss_hot and +2.82 mV at the first tapped position at ff_cold (boost 5, tap A at +21 codes), where the logic trained boost 6 with tap A at +30 codes. The model's eye was 17.2 % above the transistor eye at both corners, against 8.0 and 16.1 % at boost 2, so the model's pulse response, from which the LMS sets the weights, strays from the transistors' as the boost rises. Not mended: the rows stand in the pending list.
- The model itself left 3.2 to 4.7 mV at the first tapped position at the codes that the lane trained from boost 5 up (tt 5, ss_hot 6, ff_cold 5), in a least-squares fit over four PRBS7 periods of its summer at the data instant with the mean codes frozen, against 0.1 to 1.6 mV at boost 1 to 4. The LMS updates only on the '111' pattern, and there the model's residual at k = 2 was within 1.1 mV; with the larger swing of the higher codes the ISI depends on the pattern (fit residual 5 to 8 mV rms against about 1 mV), so taps that null the '111' pattern leave several millivolts in a fit over every pattern. The boost choice now passes over a code whose frozen model leaves more than 1.5 mV at either tapped position, the margin that the design keeps within the 2.5 mV row for the model's difference from the transistors. On the parameter files of the 115d34b lane benches this chose boost 4, 4 and 3 at tt, ss_hot and ff_cold (model eyes 191.1, 197.5 and 140.6 mV). The PRBS decks of those benches at these codes (`/usr/bin/python3` with the lane's own deck and `report()`, full length, three at a time beside six other ngspice runs) gave 0 errors in 136 bits at every corner, eyes of 182.1, 183.6 and 138.2 mV and 0.816, 0.767 and 0.875 UI, model agreement 12.9, 8.4 and 6.7 %, and residuals of -1.14 and -1.96 mV at tt and +0.48 and -0.47 mV at ff_cold, which meet the row, but -4.33 and -3.09 mV at ss_hot, which do not. At ss_hot the model leaves -0.12 and -0.67 mV at those codes, so the transistor post-cursors at k = 2 and 3 are about 4 and 2.4 mV larger than the model's there; not yet traced. The runs took 1,766, 1,689 and 2,252 CPU-seconds.
- The taps deck's power-up to 20 ns is a small part of its cost, 42 of 601 CPU-seconds at tt (`signoff sim`, on a machine busy with about eight other simulators). What still moves at 20 ns is the tap DAC reference gate line in the summer (nref, a time constant of about 5 ns, 10 mV short of its final level) and the npn13G2 self-heating nodes (the summer's output cascodes are 26 K above ambient and still warm by about 0.7 K/ns). Clocks from 12 ns instead of 20 ns took 615 and 517 CPU-seconds against 601 and 512 at tt and ss_hot and moved the settled shares by up to 0.80 and 0.94 points (smallest 96.999 against 97.058 % and 97.252 against 97.375 %), so the clocks still start at 20 ns.
- Without trtol 1 and reltol 1e-4 the taps deck took 230 CPU-seconds at ss_hot against 512 and moved the settled shares by up to 0.29 points, and at tt it stopped at 28 ns with a time step too small after a NaN in the self-heating limiter, as under Floating taps. trtol 1 alone ran at tt in 359 CPU-seconds and moved the shares by up to 0.51 points (smallest 96.763 %). reltol 1e-4 alone ran at tt in 455 CPU-seconds and moved them by up to 0.26 points (smallest 96.794 %). Both options stay. Saving only the summer outputs gave the same figures to the last digit at tt and no saving that stood out from the machine's load (734 CPU-seconds), so the deck still saves every vector.
- The front end's AC took 466 CPU-seconds at tt on that machine, 51 to 85 s for each code's operating point and 0.2 to 0.3 s for the sweep. At every code dynamic gmin stepping failed and true gmin stepping found the point. Node sets from the operating point itself did not shorten it (over 100 s at code 0), nor did a 1 Tohm node shunt (75 s), and KLU stopped the AC as out of memory. Without the samplers dynamic gmin stepping converged at every code and corner, and the summer's fitted gain and pole are the same at every code to four digits at all three corners. The bench now runs the whole front end at the first code for the summer, and a deck without the samplers for the pads and the first stage at every code. That took 126 to 134, 186 and 47 CPU-seconds at tt, ss_hot and ff_cold against 505, 905 and 216 in the CI run of 115d34b (466 at tt on the same machine). Every code's stage, summer and pad response agrees with that run to 0.006 %, and every fitted gain, zero and pole to 0.001 %, except code 0 at tt, whose fit is not fixed by its data (see Front end).
- The lane's phase table reads each code in the last period of its slot. The duty-cycle correction takes the falling crossing after that edge, about 65 ps after the next code is applied, so each entry partly sees the next code: at tt code 0 reads 65.67 ps against 66.53 ps one period earlier. The table also moves with the switching instants. Written from a start of 1.1000000000000002e-08 s instead of 1.1e-08 s, which moved some switching instants by 1 ps through the four-digit PWL times, it moved by up to 0.150 ps at tt (code 16). Starts at 9, 7.6 and 7.5 ns took 475, 450 and 448 CPU-seconds against 536 for 11 ns at tt and moved codes by up to 0.146, 0.141 and 3.4 ps against the CI run's table. The last puts the code switches at another phase of the clock, and 9 ns moved no code by more than 0.041 ps against the 11 ns run written the same way. The start stays at 11 ns, because the table moves more with its own rounding than the 0.1 ps allowed for a cheaper run. A run with slots of three periods and exact switching instants (660, 625 and 722 CPU-seconds at tt, ss_hot and ff_cold) read its last periods within 0.29 ps of the table, and its second-last periods, which the next code does not reach, up to 3.0, 2.2 and 4.5 ps away from it. The table's largest step moved from 13.95, 13.70 and 14.75 ps to 14.18, 13.50 and 14.70 ps. The lane's table now has slots of three periods and reads the second-last, as the interpolator deck reads its own, and a test with a clock that runs late from three quarters of a period after that edge checks the reading.
- The PRBS run cost about 10 CPU-seconds a bit launched, because the 2 ps step limit bound the step and the bench sources restarted it. A pulse source sets a breakpoint at each of its four corners a period, and the transmitter's PWL one at each end of every bit edge, so a 21 ns cut of the tt deck had a breakpoint every 25 ps or less. After each one ngspice cuts the step to a tenth of the gap to the next breakpoint (1 ps where an I clock corner fell 10 ps before a bit edge's end) and restarts gear at first order. That cut took 12,937 time points (1.62 ps on average) and 46,829 Newton iterations, 3.6 a point. The clocks are now sines of the same frequency, amplitude, phase and common mode, resting at the low peak until they start, and the transmitter is a behavioural source with a PWL of time. Neither sets a breakpoint, and together they took 19 % of the points and 16 % of the iterations away at tt, every figure within the limits of the comparison below. The PRBS run is also trapezoidal at a 4 ps limit, which halved its Newton iterations at all three corners (23,403, 20,683 and 29,713 against 46,829, 44,749 and 60,595 at tt, ss_hot and ff_cold) with every figure within the limits of the comparison. That is about 5 CPU-seconds a bit launched, against the 1 aimed at. Gear at 4 ps stopped on a NaN from the self-heating limiter of xlane.xbias.xstartdmxerr.xsense at 9.5 ns, with pulse and with sine clocks, as that start cell flipped. Gear at 3 ps shrank the tt eye by 7.75 mV, since gear damps the summer's fast edges at the larger step. Trapezoidal at 3 ps opened the ss_hot eye by 4.95 mV while trapezoidal at 4 ps met the 2 ps gear figures at all three corners, so the integration error of these figures is of the order of their limits, and the gear run at 2 ps is not a converged reference. reltol 2e-3 took 3 % of the iterations away and bypass=1 changed nothing, so neither is used. The op bench takes the new sources but keeps gear at 2 ps, since its stress extremes were not compared at a larger step, and it has not been run since.

  The trials below ran on the PRBS deck of the lane bench of 115d34b cut at 21 ns (140 bits launched, 88 compared), at the trained codes, each against that deck as written (pulse clocks, PWL transmitter, gear at 2 ps), and were read by the lane's own report code. CPU-seconds were taken with eight to nine simulators on the 8 cores, against three for the reference runs, so the iteration count is the fairer measure. Every trial read the same bits at the demux outputs as its reference, with 0 errors in 88 bits, and supply currents within 0.05 %.

  | Change | Corner | CPU-s | Points | Iterations | Eye height (mV) | Eye width (UI) | Residuals A, B (mV) | Largest summer difference (mV) |
  |---|---|---|---|---|---|---|---|---|
  | none (reference) | tt | 1,284 | 12,937 | 46,829 | 189.62 | 0.775 | -1.093, -1.693 | |
  | none (reference) | ss_hot | 1,225 | 12,937 | 44,749 | 224.07 | 0.673 | -7.314, -4.946 | |
  | none (reference) | ff_cold | 1,567 | 12,939 | 60,595 | 156.84 | 0.804 | +2.824, -0.864 | |
  | sine clocks | tt | 1,066 | 10,918 | 40,578 | -0.05 | +0.001 | -0.090, -0.154 | 2.11 |
  | sine clocks, behavioural transmitter | tt | 1,110 | 10,516 | 39,544 | -0.24 | +0.001 | -0.098, -0.167 | 2.11 |
  | sine clocks, behavioural transmitter | ss_hot | 1,083 | 10,516 | 36,078 | -0.42 | +0.001 | +0.102, -0.280 | 7.89 |
  | sine clocks, behavioural transmitter | ff_cold | 1,478 | 10,516 | 51,427 | -0.54 | -0.001 | -0.045, +0.004 | 1.25 |
  | the same, reltol 2e-3 | tt | 1,203 | 10,516 | 38,268 | -0.24 | +0.001 | -0.098, -0.167 | 2.11 |
  | the same, bypass=1 | tt | 1,230 | 10,516 | 39,544 | -0.24 | +0.001 | -0.098, -0.167 | 2.11 |
  | pulse clocks, gear at 4 ps | tt | stopped at 9.56 ns | | | | | | |
  | sine clocks, gear at 4 ps | tt | stopped at 9.51 ns | | | | | | |
  | sine clocks, behavioural transmitter, gear at 3 ps | tt | 793 | 7,016 | 28,890 | -7.75 | -0.018 | -0.245, -0.383 | 6.66 |
  | the same, trapezoidal at 3 ps | tt | 880 | 7,016 | 28,762 | +0.87 | +0.003 | +0.017, -0.048 | 3.30 |
  | the same, trapezoidal at 3 ps | ss_hot | 798 | 7,016 | 25,979 | +4.95 | +0.002 | +0.269, +0.117 | 2.89 |
  | the same, trapezoidal at 3 ps | ff_cold | 1,114 | 7,016 | 37,182 | +0.69 | +0.005 | -0.128, +0.019 | 2.52 |
  | the same, trapezoidal at 4 ps | tt | 726 | 5,267 | 23,403 | -0.20 | +0.005 | -0.092, -0.195 | 2.15 |
  | the same, trapezoidal at 4 ps | ss_hot | 597 | 5,267 | 20,683 | -0.65 | +0.004 | +0.125, -0.275 | 8.08 |
  | the same, trapezoidal at 4 ps | ff_cold | 844 | 5,267 | 29,713 | -0.93 | +0.003 | -0.004, -0.012 | 1.18 |

  The largest summer difference is taken at the reference's sampling instants over 94 UI. At ss_hot it is one sample at 13.47 ns on a -171 mV level, about 8 mV deeper with the new sources under gear at 2 ps as under trapezoidal at 4 ps, so the sources move that bit and the integration does not. Over all samples the difference is 0.91 and 0.97 mV rms.
- The trials above compared each setting with gear at 2 ps, which was not converged. Gear at 1 ps on the same 21 ns decks (1,876 and 1,986 CPU-seconds at ss_hot and tt) gave eyes of 234.91 and 193.40 mV and residuals of -6.87 and -4.69 mV at ss_hot and -0.92 and -1.58 mV at tt, and trapezoidal at 2 ps matched it at ss_hot within 0.01 mV (1,093 CPU-seconds). Against that reference gear at 2 ps read the eye 10.8 and 3.8 mV low and the residuals within 0.44 mV, and trapezoidal at 4 ps 11.5 and 4.0 mV low and within 0.53 mV, so the setting kept halves the run with the same error as before, on the side that makes the eye rows harder to meet.
- A behavioural source's pwl() runs on along its last segment past its last point, where a voltage source's PWL holds the last value. The first pad pulse run with the new transmitter therefore saw the quiet copy's line leave -0.2 V after the ramp, and stopped on "the two lines differ before the pulse" in the lane and model benches at tt. The PRBS run had the same fault over its last three bits (PRBS7 ends in 1 1 1 at 190 bits), after the last compared bit had reached the summer. The source now holds its last level with a point at 1 s, and its test evaluates pwl() as ngspice does.
- signoff starts the benches in the order of the specification's rows, so in a CI run the three lane benches start first and the model benches after the block benches, and a lane bench meets none of the decks it shares with the model bench already run. One ngspice a bench then leaves the lane at tt with about 1,650 CPU-seconds of block decks (1,152 of them the taps deck and the phase table in a `signoff sim` run at tt of e6ce9da beside the model bench, which ran the rest) before its PRBS run. CI now keeps two cores back as extra slots (`signoff run -j 6`), on which the lane and model benches run a second block deck while one is free, and the lane and model benches are back at 60 and 40 minutes.
- The CI run of cec154c took 306.5 CPU-minutes, and the lane bench at ff_cold 42 of its 60 minutes. Of the 191 CPU-minutes of ngspice in the lane, model and op benches, the op bench took 49, the PRBS runs 44, the taps deck 32 and the phase table 25, and signoff's own decks took about 90 more: the interpolator deck 44 (eleven runs), the taps deck 33 again. In the lane at ff_cold the taps deck waited 11.5 minutes for an extra slot, because a worker took its next run before it had a slot, and the run then waited while the other worker ran the rest on the bench's own slot. The changes, each checked against the CI run's figures:
  - The op bench runs trapezoidal at a 4 ps limit, as the PRBS run: the same largest Vce, largest sg13_lv voltage and smallest tail Vce at tt and ss_hot to the millivolt, the largest Vce 1.568 against 1.565 V at ff_cold, in 488 to 698 CPU-seconds against 842 to 1,169.
  - The lane's phase table runs the same way: every code within 0.06, 0.02 and 0.13 ps of gear at 2 ps at tt, ss_hot and ff_cold, in 270, 285 and 363 CPU-seconds against 469, 448 and 553. Trapezoidal at 2 ps took 586 CPU-seconds at ff_cold, so the gain comes from the step and not from the method.
  - The interpolator deck takes sines for its I and Q clocks, as the lane does, in place of trapezoids whose corners restarted the time step. At tt it took 175 against 236 s, and its largest step moved from 3.62 to 3.49 ps (INL 1.11 to 0.88 ps), because the clock receiver sees the slower edges of a sine; ss_hot and ff_cold gave 3.30 and 3.77 ps. Trapezoidal integration there took longer than gear (194 s with sines, 241 s with trapezoids), so the deck stays on gear. The model bench's clock decks take the same sources.
  - The taps deck is run once a corner: the taps bench is now a command that runs the deck through the lane's shared runs, so whichever of the two comes first runs it and the other takes its outputs. Trapezoidal integration there saved 20 % but moved the smallest settled share by 0.2 points at tt, and was left out.
  - A block-run worker now takes a simulator slot before it takes its next run, and the longest runs (taps deck, phase table, front end) come first. `.ci/run` keeps three cores as extra slots, one for each lane bench from the start.
  - The CI run of d3af916 took 213.7 CPU-minutes and 36 min 34 s, with the lane benches at 24, 23 and 28 of their 60 minutes and the op benches at 8 to 10 minutes. While the lane benches are in their PRBS runs, signoff's five slots hold the other benches and the extra slots stand idle unless a model bench takes one.
- The residuals at ss_hot in the CI run of cec154c (-4.40 and -3.22 mV at boost 4, tap A at +18 codes at k = 2 and tap B at +5 at k = 3) were read while the tap DACs were still starting up. We ran that bench's PRBS deck again with ngspice and read it with the lane's own fit. With both tap codes at zero the summer gave h2 = -14.44 and h3 = -6.13 mV, so the taps had added only +10.04 and +2.92 mV, where tap.gain and tap.settled give +17.07 and +5.20 mV. Over thirds of the compared window (11.4 to 25.8 ns) the tap at k = 2 added 5.3, 10.6 and 13.9 mV, while the main cursor stayed within 1.2 mV. The same deck run on to 40 ns showed the cause: the DAC reference gate line in the summer (nref, 70 nMOS gates of 4 by 2 um on one 100 uA diode in each DAC) stood at 0.089 V at 7 ns, 0.288 V at 13 ns, 0.406 V at 25 ns and 0.4239 V at 40 ns. It charges at about 25 mV/ns once the summer's bias is up at about 9 ns and then settles with a time constant near 5 ns. The summer and tap mux bias lines and the tap mux outputs were settled by 7 ns. At tt the line is faster (0.392 V at 20 ns, 0.4071 V at 40 ns), and the tap at k = 2 (+11 codes) added 5.9, 8.9 and 10.1 mV of its 10.35 mV over the same thirds, so the tt figures of that run were also read on unsettled taps.
- Three other suspects were cleared on the same runs. Moving the sampling instant by 10 ps either way moved h2 by at most 0.6 mV and h3 by 1.3 mV. The fitted CTLE and summer filters gave the same pulse as the measured AC response of the first stage squared and the summer, within 0.05 mV at k = 2. The second stage, which drives the summer rather than a CTLE stage, lies 0.17 dB under the first at 5 GHz (an AC run at boost 4 at ss_hot), which moves h2 by 0.4 mV before the compression.
- We first moved the compared window to start near 30 ns (210 lead bits, 376 bits launched), and the lane now prints how much each tapped residual changes between the two halves of the window (`residual_a_drift_mv`, `residual_b_drift_mv`). The PRBS decks of the CI run of cec154c, lengthened to 376 bits at the same codes and read by the lane's own report code, gave 0 errors in 136 bits at every corner and these figures (schematic):

  | Figure | ss_hot, CI window | ss_hot, from 30 ns | tt, CI window | tt, from 30 ns | ff_cold, CI window | ff_cold, from 30 ns |
  |---|---|---|---|---|---|---|
  | residual at tap A (mV) | -4.40 | +2.39 | -0.76 | +1.80 | -0.35 | +0.44 |
  | residual at tap B (mV) | -3.22 | -1.61 | -0.18 | -0.82 | -0.46 | -1.09 |
  | drift of the residual at tap A across the window (mV) | +6.85 | +0.34 | +2.91 | -0.02 | +0.89 | -0.08 |
  | eye height (mV) | 182.61 | 200.43 | 161.14 | 173.55 | 136.10 | 145.24 |
  | eye width (UI) | 0.771 | 0.816 | 0.860 | 0.890 | 0.878 | 0.898 |
  | model eye error (%) | 8.2 | 0.6 | 8.0 | 1.0 | 6.2 | 0.7 |

  The codes are those of that run: boost 4, 3 and 3, tap A at k = 2 (+18, +11 and +6 codes), tap B at k = 3 at ss_hot (+5) and at k = 4 at tt (-2) and ff_cold (-5). The unsettled taps therefore also made most of the model agreement gap. Across the new window nref still rose by 7.5 mV at ss_hot (0.4171 V at 30 ns, 0.4246 V at 44.5 ns), but the units copy the diode's current, which falls short of its 100 uA only by the current that charges the line (about 3.9 pF, from the 25.6 mV/ns slope at 10 ns). That is 5.6 % at 30 ns, 2.4 % at 35 ns and 1.0 % at 40 ns, about 2 % of tap A's 17.07 mV over the window, and the tap A residual moved by 0.34 mV between the halves. With the taps fully settled the residual at tap A would therefore read about +2.7 mV at ss_hot, beyond the row (see Model). The PRBS run costs about 80 % more: 1,419, 1,551 and 1,858 CPU-seconds at ss_hot, tt and ff_cold against 698 and 786 s for the 190-bit deck at ss_hot and tt on this machine, busy with other simulators (1,013 s at ff_cold in the CI run). That cost would have put the lane bench at ff_cold past its time, so the window went back to 24 lead bits, and a faster reference was tried instead (see Summer); it is not in the design yet, so the lane's residuals are still read on unsettled taps.
- The first `make linearity` at tt stopped before any ngspice run had started, because ngspice, run inside the run folder, could not find the header given by a path relative to the checkout. The linearity script now takes its run folder by its absolute path.
- The front end's linearity misses its target of at most 1 mV at tt. On the schematic (lane bench of 9823780 at tt, boost 3, then `make linearity` of bccd4bb with the same blocks, both taps at code 0) h2 at the summer is -9.11, -5.32 and -2.32 mV at launches of 400, 200 and 100 mVppd. The fit h(A) = c + sA + qA^3 puts its small-signal value at 400 mVppd at -12.47 mV, so the compression at k = 2 is 3.36 mV. It is 0.73 mV at k = 4 and below 0.2 mV at k = 3 and 5. On the LMS update pattern alone h2 is 1.06 mV larger in magnitude than over every pattern. The floor is 0.18 mV between the 4 ps and 2 ps step limits at full launch, but the figure weighs the three launches by +1.52, -4.57 and +3.05, so the same error in every run could move it by up to 1.6 mV. Not mended here: the cure is less gain ahead of the second CTLE stage.
- With the 9.5 dB split load (commit c5ce212) and the tap DACs' reference still charging through the compared window, the lane benches (`signoff sim signoff/lestap.toml lane`, schematic, ff_cold on ff571c9 with the same netlists) gave the figures below. Every code from 1 to 7 trained at every corner (code 0 ended in status 2 at ss_hot and 3 at tt and ff_cold), and no trained code left more than 1.68 mV in the model with its codes frozen (tt, boost 7).

  | Figure | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | Boost chosen | 6 | 7 | 7 |
  | Taps (position, code), threshold code | k = 2 at +17, k = 3 at +3, 8 | k = 2 at +23, k = 3 at +7, 11 | k = 2 at +14, k = 4 at -4, 7 |
  | PRBS7 errors, bits | 0 of 136 | 0 of 136 | 0 of 136 |
  | Eye height, width | 70.07 mV, 0.758 UI | 86.27 mV, 0.663 UI | 58.63 mV, 0.768 UI |
  | Residuals at tap A, tap B | -1.68, -1.12 mV | -7.06, -3.04 mV | +0.33, -0.14 mV |
  | Change of the residuals between the halves of the window | +5.04, +0.49 mV | +8.45, +2.34 mV | +2.34, -0.87 mV |
  | Model eye against the transistor eye | 29.1 % | 30.2 % | 13.0 % |
  | h1 at the summer | -20.51 mV | -15.61 mV | -34.12 mV |

  `make linearity`'s two steps (`python3 -m lestap.linearity collect` and `run --jobs 2`, commit 505582e) on the three runs above, taps at code 0, gave a compression figure of 1.89 mV at tt (boost 6), 3.61 mV at ss_hot (boost 7) and 1.90 mV at ff_cold (boost 7), each at k = 2, against at most 1 mV. At k = 3 to 5 it is at most 0.31, 1.41 and 0.62 mV. The step-limit floor was 0.17, 0.31 and 0.16 mV, which the figure's weights can turn into up to 1.58, 2.81 and 1.46 mV, and h on the LMS update pattern less h over every pattern was -0.54, -0.54 and -0.89 mV at k = 2. The front end is not yet linear enough at the codes that the boost choice takes. With the cut, the choice moved up to the codes with the most high-frequency gain (6 and 7 against 3 and 4 before). Which stage compresses at those codes has not been traced, and the figures are open.

  | k = 2 (mV) | h at 400 mVppd | h at 200 | h at 100 | small-signal at 400 | compression |
  |---|---|---|---|---|---|
  | tt, boost 6 | -14.56 | -7.50 | -3.35 | -16.44 | 1.89 |
  | ss_hot, boost 7 | -20.14 | -10.90 | -5.10 | -23.76 | 3.61 |
  | ff_cold, boost 7 | -12.03 | -6.46 | -3.05 | -13.92 | 1.90 |

  The residual at tap A at ss_hot and the model agreement at tt and ss_hot miss their rows, and each moves by more than the row across the window, so they are read on taps that are still coming up. They are to be judged again once the reference is mended. At ss_hot tap A sits at +23 codes, about 22.4 mV, above the 20 mV we aimed at.
- With the tap DACs' reference kick merged (commit 99effba), `make lane CORNER=ss_hot` met every lane row at ss_hot: boost 7 chosen with every code from 1 to 7 trained, tap A at k = 2 at +23 codes, tap B at k = 3 at +6, threshold code 11, 0 errors in 136 bits, an eye of 104.23 mV by 0.774 UI, residuals of +1.85 and -1.37 mV with drifts across the window of -0.35 and -0.63 mV, and a model eye error of 2.5 % (99.19 against 96.81 mV at the sampling instant). The tap current was still 6.68 % short at the start of the window. The front-end AC and step decks there needed their second try with gmin and node shunts. Tap A at +23 codes is still above the 20 mV aimed at, and the linearity figure at this code (3.61 mV before the merge) was not run again. The tt and ff_cold lanes were not run on the merged tree.
- `make linearity` stopped on its first PRBS run with a type error, because its run folder still passed the shared-run flag that the run folders lost when benches stopped sharing runs. The run folder now passes only its time limit, and a unit test runs it.
- With both repairs in and the compared window from bit 32 (commit 579f373), the lane benches (`signoff sim signoff/lestap.toml lane`, schematic, the three corners at once, two simulators each) met every lane row at every corner, the residuals among them:

  | Figure | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | Boost chosen (codes 1 to 7 trained) | 6 | 7 | 7 |
  | PRBS7 errors, bits | 0 of 136 | 0 of 136 | 0 of 136 |
  | Eye height, width | 90.7 mV, 0.846 UI | 104.23 mV, 0.774 UI | 71.29 mV, 0.797 UI |
  | Residuals at tap A, tap B | +2.084, -0.609 mV | +1.810, -1.418 mV | +2.020, -0.736 mV |
  | Change of the residuals across the window | +0.239, -0.372 mV | -0.005, -0.777 mV | +0.010, +0.054 mV |
  | Tap unit current short of its end-of-run value at the first compared bit | -1.95 % | +0.36 % | -0.30 % |
  | Model eye against the transistor eye | 2.4 % | 2.5 % | 1.6 % |
  | PRBS run | 389 CPU-s, 1.97 a bit | 353 CPU-s, 1.78 a bit | 523 CPU-s, 2.64 a bit |

  The kick overshoots the line at tt, where the tap current stands 1.95 % above its final value at the first compared bit, and at ss_hot the residual at tap B still moves by 0.78 mV across the window, so the 1 % and 0.5 mV aimed at by the tap reference's start are not met at every corner (tap_reference_start in the pending list). The residual at tap A sits 0.4 to 0.7 mV inside its row at every corner.
- In the CI run of 978c09a, which held the split first-stage load, the tap DACs' kick and the later window (`.ci/run` in a clean clone with an empty HOME, 36 min 26 s, 162.6 CPU-minutes), every lane and block row was met at every corner, but the model bench failed at ss_hot and ff_cold: the front-end AC deck at the supply end at ss_hot (vcc 2.494 V) and at the temperature end at ff_cold found no operating point on either try (dynamic and true gmin stepping, source stepping and the transient operating point all failed, after a NaN in the HBT temperature limiter). Run again by hand on the CI run's decks, neither deck converged without the noopiter option, with gmin 1e-9 S and 1 Gohm shunts, with more gmin and source steps, or with a transient operating point at 5 or 10 ps and 16 ns, with or without a supply ramp. With the kick's follower and clamp removed the ff_cold deck converged and the ss_hot deck did not, and with ctle_load on the first stage in place of the split load the ff_cold deck converged, so neither change alone is shown to be the cause. The model bench's stress and jitter rows went unjudged at two corners, which fails the sign-off, so the split load, the kick and the later window were taken out again (commit 7bae8d6), and the residual rows, the linearity figure and the tap reference's start are open in the pending list. `make linearity CORNERS=ss_hot` on the lane run of 579f373 gave 3.44 mV at k = 2 (boost 7), the floor 0.25 mV, h on the '111' pattern 0.56 mV below h over every pattern, and the lane's h at the tapped positions -20.15 and -7.27 mV against the model's -21.05 and -6.66 mV.
- The split load and the kick are back from commit 40c3fbb, with the model bench's summer AC held at the power-up state (see Model). In the CI run of ef1ea49 (`.ci/run` in a clean clone with an empty HOME, 27 min 42 s, 147.0 CPU-minutes, SIGNOFF OPEN with 34 of 47 items passed) the lane benches met both residual rows at every corner: +2.084 and -0.609 mV at tt (boost 6), +1.810 and -1.418 mV at ss_hot (boost 7) and +2.020 and -0.736 mV at ff_cold (boost 7), the same figures as the lane benches of 579f373, with eyes of 90.70, 104.23 and 71.29 mV and model agreement of 2.4, 2.4 and 1.6 %. The model benches met their rows at every code that passes the boost choice. The tap reference's start is still short of its aim at tt (-1.95 %) and in tap B's drift at ss_hot (-0.78 mV).
