Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the architecture and the locked limits. They worked concrete
cases through it by reading and arithmetic on the kit's model cards, with no
simulation, and reported only faults they could show. A second reading of the
plan added cases S1 to S5. The table keeps each finding, its fix and the test
or run that covers it. A run listed as pending stands in ``signoff/pending``.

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
       The logic-bench cases at 120 and 180 mV are pending with the logic.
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
