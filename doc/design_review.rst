Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the architecture and the locked limits. They worked concrete
cases through it by reading and arithmetic on the kit's model cards, with no
simulation, and reported only faults they could show. A second reading of the
plan added cases S1 to S5. The first landed lane was then read and run block by
block (L1 to L9), and the plan's rewritten logic, model, start-up, layout and
flow sections were read once more (T1 to T6). The trained lane was read and run
again (M1 to M7), and the repairs proposed for it were read before they were
built (U1 to U5). The repaired lane was read and run once more, with its own
PRBS deck at three launch levels (N1 to N6), and the repairs proposed for it
were read before they were built (V1 to V5). The linear front end was read and
run once more, with the model's boost sweep from every start phase (P1 to P6),
and the repairs proposed for it were read before they were built (W1 to W6).
A later reading of the model's loop added X1, and one of the documents X2.
The table keeps each finding, its
fix and the test or run that covers it. A run listed as pending stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tap at k = 3 before an even sample took O1, clocked on the same CKD
       edge that opens its mux window: 35 + 25 + 45 + 15 + 10 = 130 ps of
       100 ps at ss_hot.
     - serious
     - Each parity's chain alternates CKD edges and tap k takes stage k-2,
       loaded one UI before its window, so only the select path is left
       (95 ps).
     - ``taps`` bench, row tap_settling, k = 2..5 on both parities at every
       corner; lane rows residual_a and residual_b.
   * - R2
     - Between training pulses the summer rests at -V_DC = -194 mV with 0 dB
       from pad to summer, outside the threshold DAC's 155 mV less offset.
     - serious
     - DC gain from pad to summer at most -4.4 dB at ff_cold (each CTLE stage
       -2 dB and the summer -1 dB by resistor ratios), a baseline position
       32 UI after the cursor, and a status for a position without a 50 %
       crossing.
     - The lane prints ``vdc_pad_mv`` and ``vdc_summer_mv`` at every corner.
       Logic bench: vdc_120mv trains; vdc_200mv ends in a status code with
       both taps zero; vdc_180mv trains, because the threshold DAC reaches
       185.8 mV at tt, and is a listed miss in the pending list.
   * - R3
     - A single divider phase put the 2.5 GHz edges on top of the even-data
       and error transitions (0 ps window against 60 ps).
     - serious
     - ``cml_div2`` brings out I and Q, and each demux stage takes the phase
       centred on its stream's stable window. All CML demuxes, edge and error
       ones included, run from one divider chain on CKD (case S1).
     - The lane prints the setup and hold window at each retiming input.
       The edge_demux bench is pending.
   * - R4
     - rsil at 50 ohm becomes 72 ohm at ss_hot, and with 350 fF per side the
       return loss is 9.1 dB against 10.
     - serious
     - rsil 44 ohm at tt and at most 100 fF per side beyond the 200 fF pad.
     - ``rl`` bench, row return_loss at every corner. Rows ibis_rterm and
       ibis_ccomp are pending with the IBIS model.
   * - R5
     - A follower on the data input of a two-level stage left the clock
       pair's tail 0.16 V at ss_hot and put 1.83 V across the off device at
       ff_cold.
     - serious
     - Data enters every two-level stage at collector level. Only clock paths
       take one follower.
     - ``op`` bench, rows vce and lv_stress at every corner, with the smallest
       tail Vce printed.
   * - R6
     - Model codes ignored the clock insertion delay and the pad-to-summer
       delay, 0.3 to 0.5 UI, against an eye of about +-0.27 UI.
     - serious
     - The model takes both delays from transistor benches at the corner.
     - Row model_phase, pending with the model. Until then the lane finds its
       own sampling phase from its pulse response and prints
       ``sampling_offset_ui``.
   * - R7
     - The CDR could not lock on the isolated training pulse.
     - serious
     - Pulse-mode acquisition scans the data interpolator in 2-code steps and
       parks in the widest '1' window.
     - Logic bench over start codes 0..63 at 0 and +-200 ppm, pending with the
       logic.
   * - R8
     - The lane alone left about 4 pJ/bit of demux and deserialiser energy
       out of the energy row.
     - moderate
     - The lane bench adds the edge and error demuxes, cml2cmos and the CMOS
       deserialisers from their block benches at the same corner.
     - Row energy, pending until cml2cmos and cmos_deser14 exist. The lane
       prints its own ``lane_power_mw``.
   * - S1
     - The CML dividers have no reset and the edge demuxes had their own
       dividers on CKE, so the edge bits could enter the word 4 UI away from
       the data bits they belong between, and the CDR could not lock. The 20
       CMOS 1:4 lanes each made their own ck4 without reset.
     - serious
     - Every CML demux, edge and error ones included, runs from the one
       divider chain on CKD. Still to build: a CKD flip-flop after each edge
       sampler (on the shared chain the edge streams get only 37 to 63 ps of
       window, estimated by hand) and one shared counter with reset for all
       CMOS 1:4 lanes.
     - The lane prints the retiming windows on the shared chain. The
       edge_demux bench with data and edge words from every divider start
       state is pending.
   * - S2
     - A binary code from routed word-clock logic, passing 31 to 32 with one
       late bit, sets the interpolator to code 0 for a clock period and CKD
       gains or loses an edge.
     - serious
     - ``phase_interp`` takes 16 thermometer controls and two sign controls.
       Each code step moves one unit, and a sign changes only where its pair
       carries no weight. The logic must register these controls.
     - ``interp`` bench steps the codes upwards through all 64 and the wrap
       with the clock running; the logic registers the controls and the
       model asserts one unit a code step (``logic`` bench). A bench stepping
       both ways that counts CKD edges is pending.
   * - S3
     - With rising-edge votes only, the data sample sits 0.5 UI after the
       rising crossing of the training pulse, near its falling crossing. At
       0.48 UI of pulse width the sampler reads '0' and training fails.
     - serious
     - In pulse mode the data sample is placed half the measured '1' window
       after the rising-edge lock, and 16 codes are restored before data
       mode.
     - ``logic`` bench, cases at 0.45 UI pulse width, also at +-200 ppm.
   * - S4
     - No tap cancels h[1] or h[-1], so the error signs barely depend on a
       6 mV tap error and the sign-sign LMS loses its restoring force in
       mission mode.
     - serious
     - Taps and threshold update only for one fixed pattern of d[n-1], d[n],
       d[n+1], so the untapped ISI is constant.
     - ``logic`` bench, case override_mission: mission mode from weights 12
       codes wrong, both residuals back within +-2.5 mV.
   * - S5
     - The AMI library gets PRBS in AMI_GetWave and never the isolated
       pulses that tap training needs, so the user sees a receiver with both
       taps at zero.
     - serious
     - AMI_Init builds the 65 UI pulse train from the impulse response,
       trains the logic on it, and keeps that state for AMI_GetWave.
     - Pending with the AMI library: the ami bench must fail unless training
       ends with the expected taps.
   * - L1
     - The whole transistor lane had no DC operating point, and a power-up
       from zero never started because the bias block's 2.6 nF pMOS gate
       line needs about 10 us to settle.
     - blocking
     - No lane bench needs an operating point: each powers the lane up from
       zero with the rails and reference ramped and every bench source riding
       on its rail. The bias block was redesigned to settle in nanoseconds.
     - ``lane`` bench, rows prbs_tt and prbs_tt_bits, and the other lane rows
       at every corner; ``bias`` bench, project rows bias_settling and
       bias_stress at every corner; ``op`` bench, rows vce and lv_stress.
   * - L2
     - Emitter-switched tails in the CTLE, tap_mux and phase_interp leave
       nodes held only by leakage and a bleed; the taps transient stalls in a
       tap mux tail at tt and ff_cold.
     - serious
     - CTLE tails cut at the base with bled pair emitters; interpolator unit
       emitters bled; a deselected tap mux cell keeps its tail on and steers
       it into vcc through a dummy npn. The taps bench carries a node shunt,
       trtol 1 and reltol 1e-4 for a NaN in the HBT self-heating limiter.
     - ``taps`` bench, row tap_settling at every corner; ``op`` bench at boost
       0 and 7 with every tap position, rows vce and lv_stress.
   * - L3
     - The CTLE's boost range was never measured.
     - serious
     - A ``ctle`` bench of both stages into the summer, AC at every boost
       code.
     - ``ctle`` bench, row ctle_boost at every corner, and the boost of every
       code printed.
   * - L4
     - ``make test`` and ``make lane`` stopped on a fresh machine for want of
       pytest, numpy and matplotlib.
     - serious
     - Both targets first run ``tools/setup.sh``, which installs what is
       missing from ``tools/packages.txt``, the list that CI uses.
     - Both README commands in a fresh clone with an empty HOME.
   * - L5
     - The bias block had 0.21 mm2 of pMOS gate for 6.5 mA and settled in
       10 us.
     - moderate
     - Redesigned for the 0.19 V headroom and for settling (see the bias
       block in the datasheet).
     - ``bias`` bench at every corner, project rows bias_settling and
       bias_stress; it also prints the compliance error and the error of
       every output. The accuracy is 1 to 3 % worse than the first block's
       (see the datasheet).
   * - L6
     - Development decks stood among the signed-off benches.
     - minor
     - ``ctle_ac``, ``demux_dev``, ``summer_dev`` and ``bias_dev`` moved to
       ``dev/``. Every deck in ``benches/`` is a bench of
       ``signoff/lestap.toml``.
     - Reading ``benches/`` against the configuration.
   * - L7
     - The phase-table deck fed the clock blocks from ideal current sources.
     - minor
     - The phase-table deck instantiates the bias block as the lane does;
       outputs of blocks it leaves out go into their own npn diodes.
     - ``lane`` bench takes its phase table on the bias block; row
       model_phase at every corner.
   * - L8
     - The lane's pulse probe read half of the real tap step, so the k = 2
       tap over-corrected to +11.7 mV.
     - serious
     - The lane bench takes the tap gain from the tapdac deck at its corner
       into the model, and the LMS of the logic on the model sets the weights
       that the lane uses.
     - Rows residual_a and residual_b at every corner.
   * - L9
     - Boost 7 on both stages over-equalizes: h1 = -31.6 mV at tt, and a
       floating tap goes to the k = 2 undershoot.
     - serious
     - The lane bench trains the logic on the model at every boost code at
       its corner and uses the code with the largest trained eye. Codes whose
       training '1' window reaches the 31-code scan end in a status code and
       are not chosen.
     - ``lane`` bench prints the boost code and h1; rows eye_height and
       residual_a at every corner.
   * - T1
     - The pulse-mode scan ran against a 200 ppm offset, so a 0.45 UI pulse
       read as 24 codes wide, or no edge was found.
     - serious
     - Scan only until a '1' is seen, lock on rising edges with a
       provisional 4-code spacing, then measure the window against the
       locked edge.
     - ``logic`` bench, 0.45 UI pulse at +200 and -200 ppm from two start
       phases each.
   * - T2
     - Three words of CDR loop latency give a +-3.5 code limit cycle.
     - serious
     - At most 2 words from sample to interpolator move; the lane takes mean
       codes and weights over 256 words.
     - ``logic`` bench prints the loop latency (2 words in the logic, 4 with
       the model) and the limit cycle (+-2.5 codes); rows model_phase and
       jtol.
   * - T3
     - The stress run's supply and temperature coefficients had no source.
     - serious
     - The model bench measures what moves at the ramp's far end and at the
       stepped rail, the front end's AC there at the boost code trained at
       the corner, which the stress run holds.
     - ``model`` bench, rows stress and stress_bits at every corner, with
       every coefficient printed.
   * - T4
     - The agreement row compared a noisy, dithering model eye with a silent
       transistor eye.
     - moderate
     - Agreement on the same 160 UI stretch with noise and RJ off, codes
       frozen, both eyes read at the same instant. The row then missed at
       ss_hot (25.3 %): the model gained a swing limit fitted to the
       front-end step, and its front-end decks the bias block's own currents
       (19.1 % at ss_hot in the run of 7006f6e, 16.1 % in that of
       31b81d4, see Design failures, Model).
     - ``lane`` bench, row model_agreement at every corner.
   * - T5
     - The logic bench's 192 trainings outran its time with a waveform
       model.
     - moderate
     - A sampled-instant model from a pulse-response table; 8 start codes per
       offset in CI and all 64 as a make target.
     - ``logic`` bench, row logic_cases; ``make logic-all`` for all 64 start
       phases (doc/model.md).
   * - T6
     - The plan still gave the edge demuxes CKE dividers without reset.
     - moderate
     - ``edge_retime`` on CKD after each edge sampler, and every CML demux on
       the one CKD chain.
     - Pending: the edge_demux bench from every divider start state.

   * - M1
     - On the lane's own parameters boosts 3 to 7 ended training in status 4
       at tt and ss_hot, and 4 to 7 at ff_cold, because a well-equalized
       pulse reads '1' over the whole 31-code window scan. The lane ran
       boost 2 with a 98.6 mV eye.
     - serious
     - A '1' window that fills the scan places the data sample at 16 codes
       and training goes on. Status 4 is left for a '1' that both data
       samples of a clock period read (a '1' longer than 1.5 UI). The boost
       choice passes over a code whose mean tap weight is 30.5 codes or more,
       and over a code whose trained model, codes frozen, leaves more than
       1.5 mV at a tapped position in a fit over four PRBS7 periods.
     - ``logic`` bench, cases window_1.0ui and window_1.2ui at 0 and +-200
       ppm (residuals within +-2.5 mV) and window_2.2ui (status 4). The
       ``lane`` and ``model`` benches print ``boost_status_N`` for every code
       and ``boost_chosen`` at every corner, and each trained code's
       residuals; ``tests/test_boost_choice.py``.
   * - M2
     - At ss_cold the error sampler's clock follower tails saw 1.891 V, and
       with that block mended the interpolators' limiter tails 1.606 V,
       because decoupled bias lines were still charging when the op bench
       started recording.
     - serious
     - A start cell beside each decoupled output of the bias block kicks its
       line from vdd at power-up and turns off 60 to 130 mV below the line's
       final level, with hysteresis. No helper sits on the reference diode
       (U1). The tap DACs' own reference line inside the summer still
       charges for about 25 ns at ss_hot; an 800 uA diode that settles it
       within about 14 ns left the front-end AC at tt and 110 C without an
       operating point and is not in. The lane's compared window now starts
       after that line has settled (P3).
     - ``make crossed BENCHES="bias op"`` at every crossed corner, rows vce
       and lv_stress; ``bias`` bench at every corner; ``lane`` bench at tt.
       The lane bench prints the change of each tapped residual across its
       compared window.
   * - M3
     - The top boost code gave 14.12 dB at ss_bcs_hot and 15.83 dB at
       ff_hot_low against 16 dB, and 0.37 dB of margin at ss_hot.
     - serious
     - RL and every RE of the CTLE stage 1.25 times as large, with the rsil
       trim re-set, so the DC gain is unchanged while the emitter impedance
       that CE cannot bypass stays the same. Code 7 gives at least 17.64 dB
       at every corner, with a DC gain spread of 0.002 dB over the codes.
     - ``ctle`` bench, row ctle_boost at every corner; ``make crossed
       BENCHES=ctle`` at every crossed corner (doc/crossed_corners.md).
   * - M4
     - At ss_cold_high one operating point of the threshold search failed,
       so the thdac run had no figure.
     - moderate
     - The thdac bench powers up once from zero and holds each code for a
       5.5 ns slot of one transient, nulled by a loop in the bench and
       confirmed by two clocked decisions. trtol=1 and reltol=1e-4 stay in
       the deck with their reason.
     - ``thdac`` bench, rows threshold_range and threshold_step at every
       corner; ``make crossed BENCHES=thdac`` gives a figure at every crossed
       corner.
   * - M5
     - Two model runs started together in one checkout built the model in
       one folder and broke each other.
     - minor
     - Each model run builds in a temporary folder of its own under
       ``build/model``.
     - ``tests/test_logic_model.py`` starts two model runs at once and sees
       both finish.
   * - M6
     - The training trace plot was older than the model's swing limit.
     - minor
     - Remade from the current model on the lane bench's tt parameters.
     - The README names the run and command that made ``doc/training_tt.png``.
   * - M7
     - A CI run held about 24 ngspice processes on 8 cores, so the lane's
       PRBS run went at a third of a core and the lane bench neared or passed
       its 60 minutes.
     - serious
     - Each bench runs one ngspice at a time, and a second block deck only
       on one of three machine-wide extra slots that ``.ci/run`` keeps back
       from signoff (``-j 5``), so no core holds two simulators. A worker
       takes its slot before its next block run, longest first. Benches at
       first shared block decks whose text and inputs hashed alike; that
       sharing was taken out again under N3.
       The front end's AC runs the whole front end at one code and the stages
       without the samplers. The PRBS run, the phase table and the op bench
       run trapezoidal at a 4 ps limit, the PRBS run with sine clocks and a
       transmitter without breakpoints, checked against gear at 1 and 2 ps,
       and the interpolator deck has sine clocks.
     - CI run of d3af916: lane benches 24, 23 and 28 of their 60
       minutes, PRBS run 3.7, 3.4 and 4.7 CPU-seconds a bit, model
       benches 4 to 4 of their 40 minutes, 213.7 CPU-minutes in all
       (324.9 in the run of cbaed26, 447 before). The 1 CPU-second a bit
       is not met and stands in ``signoff/pending`` (ci_time).
   * - U1
     - A beta helper on a block's reference diode lifts its collector to
       about 1.6 V, above the 1.14 V rail of the pMOS that feeds it.
     - serious
     - The bias lines are charged by start cells in the bias block, on vdd,
       with no helper on the diode.
     - As M2.
   * - U2
     - A window scan past one UI reads the other half-rate slot, pairs edge
       votes across slots and slides CKD against CKE across the edge
       retiming.
     - serious
     - The scan stays at 31 codes. While the data sample scans, no votes are
       taken and the edge is held by the integral alone, loaded with the
       codes moved over the last 512 words, from the first early vote after
       a late one.
     - ``logic`` bench window cases at +-200 ppm. The edge_demux bench is
       pending with the edge retiming.
   * - U3
     - With a window of 32 codes or more a wider scan reads '1' through the
       other slot and places the sample at 24 codes.
     - moderate
     - No scan past 31 codes.
     - ``logic`` bench cases window_1.0ui and window_1.2ui.
   * - U4
     - More boost at code 7 pushes the training pulse's cursor and position 1
       beyond the threshold DAC's reach.
     - moderate
     - A level beyond the DAC at position 1 ends in status 11
       (NO_POST_CURSOR), at the cursor in status 7, with both taps zero; the
       boost choice passes over such a code. The DC gain was not cut.
     - ``logic`` bench cases cursor_beyond_dac (status 7) and
       post_cursor_beyond_dac (status 11); the ``lane`` bench prints every
       code's status.
   * - U5
     - One core a bench with the lane's decks in series needs about 26
       CPU-minutes at ff_cold, so capping processes alone leaves the lane at
       its limit.
     - serious
     - Less work, as under M7: shared block decks, a cheaper front-end AC,
       half the PRBS run's Newton iterations with the same bits compared, and
       three extra slots for a second block deck, taken before the next run.
     - As M7.
   * - N1
     - At ss_hot and boost 4 the second CTLE stage compresses the transitions
       at the full 400 mVppd launch: the post-cursor at the first tapped
       position is 5.9 mV (29 %) below its small-signal value, which neither
       the linear model nor sign-sign LMS on one pattern follows, so
       residual_a and residual_b miss (-4.92 and -3.26 mV).
     - serious
     - The first stage's load is a cell of its own (ctle_load_split, a
       common RL/3 from vcc and RL/3 on each side under it), 9.5 dB less gain
       ahead of the second stage at the same common mode; the second stage
       keeps ctle_load. With the kick of N2 the lane benches meet both
       residual rows at every corner at boosts 6, 7 and 7. The model bench
       takes the summer's AC about the power-up state with every node held,
       which found the far-end operating points that node sets missed. The
       linearity figure is still 3.44 mV at ss_hot, because at boosts 6 and
       7 the first stage's own output compresses h2 by 17.8 %; open.
     - ``lane`` and ``model`` benches; ``make linearity`` with its stage
       trace; ``signoff/pending`` (front_end_linearity); the failures note
       (Front end, Model).
   * - N2
     - The tap DACs' reference line (nref) charges from one 100 uA diode and
       reaches its level about 25 ns after power-up at ss_hot, so the
       residuals are read on taps that give 57 to 96 % of their step.
     - serious
     - A current-comparison kick in each tap DAC (a 100 uA pMOS copy of the
       reference against an nMOS copy of the line's diode, its excess
       mirrored twelve times into nref, latched off with three more units
       once the copy wins), and the compared window from bit 32. The tapdac
       bench meets its rows at every sign-off and crossed corner with the
       kick off in its operating point, and a tap unit stands within 0.36 %
       at ss_hot at the first compared bit. Across the window it still
       swings by 2 to 3 % at tt and ss_hot, because the comparison balances
       at the settled line, so the kick fades slowly and holds the line
       high, and its latch then pulls nref down through the kick's gates;
       tap B's residual moved by 0.78 mV at ss_hot. The later window of P3 closes it.
     - The ``lane`` bench prints tap_shortfall_pct, the residuals' drift and
       the kick gates; closed by P3; the
       failures note (Summer).
   * - N3
     - Block decks whose text and inputs hashed alike ran once in a checkout,
       and another bench printed from their outputs.
     - serious
     - No shared runs and no ``build/runs``: each bench runs its own decks in
       its own run folder, the taps bench its own deck, which now runs
       trapezoidal. The lane's pins and timing are in ``lestap/pins.py``,
       which ``lane.py`` and ``params.py`` both import.
     - Each bench's command log lists its own ngspice runs;
       ``tests/test_params.py``; the CI time in ``signoff/pending``
       (ci_time).
   * - N4
     - The model bench judged the stress run and the jitter estimate at its
       own chosen code, which can differ from the lane's across the boost
       choice's 1.5 mV cut.
     - moderate
     - The model bench runs both at every code that passes the boost
       choice's filters and prints each code's figures and the worst. The
       jitter estimate no longer counts twice the 2 words of loop lag that
       the budget's loop already holds, centres the jitter on the middle of
       the bathtub's opening at 1e-12 instead of its deepest phase, and takes
       the loop latency from a run that starts where the sweep trained. The
       boost choice passes over a code whose trained eye is below the
       eye-height row, as boost 1 (about 23 mV) is with the cut of N1.
     - ``model`` bench (``tests/test_model_bench.py``,
       ``tests/test_budget.py``, ``tests/test_boost_choice.py``); the README
       gives both benches' chosen codes.
   * - N5
     - Boost 7 at ss_hot ended training in status 5 (period) where its
       cursor is beyond the threshold DAC.
     - minor
     - The pulse tracker takes a '1' on the bit after the cursor as no
       mismatch, so the code ends in status 7.
     - ``logic`` bench case cursor_beyond_dac_ss_hot. Six of 27 start
       conditions still end in status 4 before the sweep
       (mended by P2). After N1 boost 7 trains
       at ss_hot in the lane and model benches, and boost 6 at ss_hot ends
       in status 4 from start phase 0 (failures note, Model).
   * - N6
     - The op bench stopped at ff_hot_low (time step too small on the sense
       npn of a line start cell after a NaN in the npn13G2 self-heating), so
       vce and lv_stress went unjudged there.
     - moderate
     - The op bench's power-up runs at a 3 ps limit, which the start cells
       survive; no device or limit changed.
     - ``make crossed BENCHES=op`` at all six crossings
       (``doc/crossed_corners.md``).
   * - V1
     - More tail current at the same gain gains no linear range, and
       unbypassed emitter impedance costs the top code's boost.
     - serious
     - N1 cuts the gain ahead of the second stage with the first stage's
       load and leaves tails and emitter networks as they were; code 7 keeps
       at least 17.62 dB at the crossed corners.
     - As N1.
   * - V2
     - A linear front end lifts the training pulse's cursor past the
       threshold DAC and takes tap A to about 21 codes.
     - serious
     - With the cut of N1 no trained code ends in status 7, but tap A
       trains to +23 codes (about 22 mV) at ss_hot and boost 7.
     - As N1; the lane bench prints each code's status and tap codes.
   * - V3
     - The proposed linearity figure quadrupled what does not scale with the
       launch, read each launch at its own instant and included k = 1.
     - serious
     - ``make linearity`` fits h_k for k = 2 to 5 over launches of 400, 200
       and 100 mVppd at the lane's trained data instant with the same bits,
       codes and integration, after a floor check of two full-launch runs at
       different step limits, and prints h_k on the LMS update pattern and
       the model's h_k beside it.
     - ``tests/test_linearity.py``; the recorded table in the failures note
       (Front end).
   * - V4
     - The bias block's line_start senses with an npn, which is off at nref's
       0.424 V, so its kick would stay on.
     - serious
     - The current-comparison kick of N2.
     - As N2.
   * - V5
     - Running the model bench at the lane's code would make one bench print
       from another's result.
     - serious
     - As N4: every code that passes the choice, no code taken from the lane.
     - As N4.
   * - P1
     - No run trained or stressed the design with untrimmed latch offsets:
       the model gave both data decisions one nominal offset and the edge and
       error latches none.
     - serious
     - The model carries an offset for each latch (even and odd data, even
       and odd edge, error), zero by default. The logic bench trains with
       each group at +-3 sigma on the nominal and ss_hot parameters (data and
       edge latches 6.98 mV, error latch 41.65 mV). Two causes that the cases
       found are mended: the signal detector now takes its level from the
       summer's rest, found with the error latch itself (W3), and the edge
       offset cases at ss_hot trained once P2 was mended. The model bench
       judges its stress run and jitter estimate at 0, +-6.98 mV and opposite
       signs on the data latches and reports the worst. The jitter budget
       states that an edge-latch offset moves the lock point in pulse mode and
       training and leaves a dead zone of about the offset over the edge's
       slope in mission mode.
     - ``logic`` bench offset cases (65 cases, 0 failures, no listed miss);
       ``model`` bench stress and jitter lines at each offset;
       ``tests/test_logic.py``, ``tests/test_model_bench.py``.
   * - P2
     - At ss_hot boost 7 ended training in status 4 (wide window) from 22 of
       64 start phases and boost 6 from 4, because the held edge drifted up
       to 5 codes and the data sample, placed 16 codes after it, put the bit
       after the cursor inside the 1.42 UI '1' window too.
     - serious
     - The window scan keeps the first offset at which the bit after the
       cursor reads '0' and places the data sample 8 codes past it (or half
       way to 32 codes), no earlier than 16 codes. A window with two '1's at
       every offset fails in WINDOW with status 4, its real cause.
     - ``make logic-all PARAMETERS=FILE BOOSTS="6 7" OFFSETS="0 6.98 -6.98"``
       on the ss_hot parameters of the model bench of 146d058: 384 of 384
       trained (doc/model.md); ``verif/window_tb.sv``; boost sweeps from 64
       start phases at tt, ss_hot and ff_cold.
   * - P3
     - The first tapped residual had 0.4 to 0.7 mV of margin, with three
       terms on one side and the tap reference still moving in the compared
       window.
     - moderate
     - The compared window starts at bit 200, 12 to 20 ns after the kick
       has latched, where a tap unit stays within 1 % of its end-of-run
       current. The lane bench prints beside each residual the model's own
       frozen-code residual, the lane's h less the model's and the tap
       current's mean departure in mV. The three cell changes tried on the
       kick are in the failures note (Summer).
     - ``lane`` bench at every corner, rows tap_kick_lead and
       tap_reference_window; ``tapdac`` row tap_kick_off.
   * - P4
     - The crossed corners were not run on the current blocks.
     - moderate
     - The tapdac bench was run at every crossed corner with the kick's off
       current. The table on the final tree, the extracted summer in, comes
       with the drawn summer.
     - ``doc/crossed_corners.md`` (tapdac); the drawn summer's runs.
   * - P5
     - The documents read as a log.
     - minor
     - Rewritten with the drawn summer, from its runs.
     - The drawn summer's runs.
   * - P6
     - The linearity figure's uncertainty was larger than its 1 mV target.
     - minor
     - ``make linearity`` runs each launch at 2 ps and at the lane's 4 ps,
       samples on the simulator's own time points, and prints the figure
       with its uncertainty: the standard error of one fit of the launches'
       levels combined with the fit's weights, plus the whole change of the
       figure from 4 to 2 ps. On lane runs of the schematic it reads
       2.113 +- 0.127 mV at tt and 2.788 +- 1.144 mV at ss_hot, both at
       k = 2 and both missed. The uncertainty is below 0.3 mV at tt only, so
       no third circuit attempt is judged yet.
     - ``tests/test_linearity.py``; the report at each corner;
       front_end_linearity in ``signoff/pending``.
   * - W1
     - The lane's tap probes named hierarchical nets that extraction renames.
     - serious
     - The probed nets are named in one place in the lane bench, with the
       hierarchy separator as an argument for the flat extracted netlist.
       Taking the names from the netlist given, and the lane on the
       extracted summer, come with the drawn summer.
     - The drawn summer's lane runs.
   * - W2
     - Status 4 is set in PLACE, before the tracker and the sweep run.
     - serious
     - As P2, aimed at WINDOW and PLACE, with the data latches at +-3 sigma
       in the start sweep.
     - As P2.
   * - W3
     - The error latch's offset cancels in the tap choice and the LMS, but
       its size had never been measured.
     - moderate
     - The sampler_th bench measures it over 30 mismatch samples: 41.65 mV
       at 3 sigma, against the row's 38 mV allowance. A redesign with split
       tails, loads and master pairs read 18.44 mV. It was taken out after a
       simulator NaN stopped the lane's PRBS run at tt, which the old cell
       later met as well, and it has not been run with the lane's retry at
       3 ps yet, so the row stands unmet. A case shows the offset
       cancelling, and a test with a deliberate patch that fixes the
       baseline shows it leaking in. The signal detector, which did not
       cancel it, now does. The threshold DAC's reach is printed at every
       trained code.
     - ``sampler_th`` bench, row sampler_th_offset; the ``logic`` bench's
       error offset cases; ``tests/test_baseline_cancels_offset.py``;
       ``verif/signal_tb.sv``; threshold_reach_margin_mv in the ``lane`` and
       ``model`` logs.
   * - W4
     - The logic bench's ss_hot cases ran on parameters from before the
       first stage's gain cut.
     - moderate
     - ``tests/cases/model_ss_hot.txt`` is remade from the ss_hot model bench
       of 146d058 and names it. The case for a cursor beyond the DAC now
       raises the summer's gain until V_DC is 100 mV.
     - ``logic`` bench ss_hot cases.
   * - W5
     - The residuals would be judged before the tap reference settles.
     - moderate
     - As P3.
     - As P3.
   * - W6
     - Nothing held CI to its 30-minute aim.
     - moderate
     - The later compared window was priced before it went in (about 4 to
       5 minutes a lane bench), and the clean-clone CI of 1c79d15 on an
       otherwise idle machine took 29 min 6 s and 165.6 CPU-minutes, the
       tt lane bench 24.0 of its 60 minutes with its PRBS run made twice
       (first stop on a simulator NaN at 4 ps, then 3 ps).
     - The clean-clone CI's wall and CPU time in the README; ci_time in
       ``signoff/pending``.
   * - X1
     - The model left the deserialiser out; with 2 words more, -200 ppm locks
       slipped at ss_hot.
     - serious
     - Model carries 2 words; half-code pulse votes, 10-code lock offset,
       edge-word late vote, held rate from block means.
     - ``logic`` bench, rows logic_start, logic_offsets.
   * - X2
     - Datasheet omits which clock leads; crossed-corner note implies all
       crossings run, yet ff_hot_high, not run, overstresses xdiv5's follower
       tail.
     - moderate
     - Clock inputs row: Q lags I by 50 ps; note says six crossings, names
       ff_hot_high.
     - Documents only; no run.
