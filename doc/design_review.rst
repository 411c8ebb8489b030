=====================
arivec design review
=====================

1. Scope
========

This table holds every fault that a review of arivec found, with the fix or the reason for none
and the test or run that covers it. R1 to R10 come from the review of the architecture plan,
case 1 from the second review, V1 to V7 from the review of the first cut on transistors, L1
from the drawn core, X1 from the corner crossings, and M1 and M2 from the model and the logic's
flow.
Each figure names the run that made it and whether it comes from the schematic or the extracted
layout. The runs are listed in section 3.

2. Findings
===========

The findings are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 20 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result
   * - R1
     - A fixed dump rail collapses the 5-bit weighting: word 1 sends 97 % of the full current to
       the output.
     - high
     - Out and dump bases of each cell driven as complements between vhi and vlo.
     - ``words`` bench, row word_weight at tt (under 2 %)
     - 1.18 % at tt (full-1, schematic)
   * - R2
     - Unequal base-line drops skew the weights: word 16 lands below word 15.
     - high
     - Driver resistance scaled inversely with the bit weight, MIM decoupling on every line.
     - ``words`` bench at slow_hot, rows word_weight and word_monotonic
     - 1.45 %, monotonic (full-1, schematic)
   * - R3
     - A mirrored 16-entry table puts code 16 at 180 deg or every odd-quadrant code one step late.
     - high
     - Odd quadrants swap the words; signs (+,+), (-,+), (-,-), (+,-); Q leads I.
     - ``decoder`` bench over all 64 codes; code16_phase_deg from the ``trim`` bench
     - 0 failures; code 16 at +89.97 to +90.02 deg at the four corners (full-1, schematic)
   * - R4
     - The gain budget did not add up; S21 came to about -7.3 to -9.1 dB at slow_hot.
     - high
     - Budget redone from a nodal calculation; external R_E beside the internal one.
     - ``gain`` bench at tt and slow_hot; row s21_mean at every corner
     - see V1
   * - R5
     - A tail-current trim cannot span +-1.5 dB in 0.1 dB steps and moves the Q phase.
     - high
     - Ratio trim: trim cells on the steering nodes driven through a translinear offset.
     - ``trimsweep`` at the four corners, rows trim_span_up, trim_span_down, trim_step,
       trim_monotonic
     - see V3
   * - R6
     - The VGA input capacitance was counted as PPF cross capacitance.
     - high
     - Cross capacitors sized from R x C alone; the VGA input is a load.
     - ``ppf_load`` at the four corners, row ppf_residue
     - see V5
   * - R7
     - A ripple bench that steps the quadrant codes every clock measures its own stepping.
     - medium
     - Each quadrant code held for its settling time plus one whole ripple period.
     - pytest: test_sideband_reads_minus_40_dbc, test_sideband_refuses_a_code_step_inside_a_window,
       test_ripple_refuses_codes_launched_early
     - passed (pytest)
   * - R8
     - Code updates were budgeted against the wrong time; the planned codes never switch a tail
       at a non-zero word.
     - high
     - Tails always on with make-before-break switches; base-line tau under 0.25 ns; latency
       stated; step and crossing codes that switch paths at large words.
     - ``step`` (row function_tt) and ``crossings`` (row function, every corner)
     - 1.72 deg at tt; 1.11 to 1.71 deg at the corners (full-1, schematic)
   * - R9
     - A code change can push a dump past the model's 1.6 V V_CE at fast_cold.
     - medium
     - vhi tracks vdd; make-before-break drive. A 355 kohm rhigh bleed from each tail node to
       vss keeps an idle VGA's nodes near their operating levels, so a tail switch's make edge
       no longer lifts its pair's V_CE over the limit.
     - ``crossings`` at every corner with SOA warnings on
     - 0 warnings at the four corners (r9-ka and ci-7, extracted core with the bleeds); 20 at
       fast_cold on the I- and Q- input pairs before the bleeds, up to 1.63 V (ci-5)
   * - R10
     - The trim procedure could clip silently.
     - high
     - The procedure applies its word, measures again and stops on an out-of-range die.
     - pytest: test_out_of_range_imbalance_is_a_failed_die, test_swapped_q_sign_is_reported_and_refused
     - passed (pytest)
   * - case 1
     - No bench checked the trim DAC's range or steps.
     - high
     - ``trimsweep`` at every corner with four rows; the I trim cells take the complement word.
     - ``trimsweep``, rows trim_span_up, trim_span_down, trim_step, trim_monotonic
     - see V3
   * - V1
     - The gain margin at slow_hot is smaller than the layout will take: s21_mean -7.49 dB
       against -8 dB.
     - high
     - Sinks at their design current (V2). Summing-node loads of 30 ohm with a 283 pH peaking
       inductor, in place of 44 ohm alone, whose pole sat near 6.5 GHz. Larger resistors (48 and
       56 ohm) and a larger inductor with 44 ohm were tried and dropped because the word weight
       error passed 2 % (doc/failures.md, item 18). The drawn core keeps the PPF outputs short
       (5.65 fF each).
     - ``gain`` bench at slow_hot; row s21_mean at every corner on the extracted core
     - s21_mean -6.12 dB at slow_hot (ci-7, extracted core), 1.88 dB from the limit, and -6.04 dB
       in v1-peak; word weight error 0.91 % at tt and 1.21 % at slow_hot (ci-7); -7.83 dB before
       (ci-5)
   * - V2
     - The 10 mA tails deliver 9.0 mA; the follower sinks run high.
     - medium
     - Reference drain held at the tails' V_DS by a stacked device and a tail-switch replica;
       follower and string sinks cascoded on the same stack.
     - ``bias`` bench at the four corners, each sink's current and saturation margin
     - tails 9.91 to 10.23 mA, followers 8.05 to 8.15 mA, least margin 0.053 V (tail_q,
       slow_hot) (schematic, settle runs)
   * - V3
     - The trim span's margin is smaller than its mismatch.
     - high
     - Translinear diodes of eight degenerated instances, trim cells of four instances; the
       trim rows also run on the eight mismatch samples.
     - ``trimsweep`` at the four corners and on the eight samples (rows trim_*_mc)
     - corners: spans at least +1.65 / -1.70 dB, steps at most 0.140 dB; samples: zero word 13
       to 20, span down 1.36 and 1.46 dB on two of eight (ci-7, extracted core). Open, in
       signoff/pending.
   * - V4
     - The reason given for selft=0 was wrong.
     - low
     - Comment corrected in the core's netlist; the effect measured.
     - ``bias`` and ``words`` benches with selft=1 on the conducting HBTs at slow_cold and
       slow_hot
     - headroom 0.626 to 0.619 V (slow_cold), 0.761 to 0.753 V (slow_hot); word error 1.40 to
       0.91 %, 1.64 to 1.16 % (schematic, settle runs)
   * - V5
     - Uneven loading of the PPF outputs makes a quadrature error that the trim cannot remove.
     - medium
     - The four PPF outputs drawn as equal straight trunks; ppf_load with the current VGA input
       and an uneven case.
     - ``ppf_load`` with +10 fF on qp and qn; extracted capacitance of ip, in, qp, qn
     - uneven case -1.38 to -1.80 deg (schematic); 5.65 fF on each of the four outputs
       (extracted layout, ``make layout``)
   * - V6
     - CI needs 262 CPU-minutes; a landing may have two cores and 120 minutes.
     - high
     - Operating points straight to gmin stepping with gminfactor 5, no untrimmed sweep on
       mismatch samples, the trim procedure's states reused by the sweeps, reltol 1e-3, KLU and
       a 3 ps step in the transients, shorter lead-ins and power steps.
     - ``time .ci/run`` on a clean clone; doc/cpu.md
     - 111 CPU-minutes and 19.8 minutes on 8 cores for the whole ``.ci/run`` (ci-7), 130 and 22.1
       in ci-8, 144 and 25.5 in ci-9, against 150; 217 in ci-5 and 199 in ci-6; with the model
       and the flow added and the transient tolerances of doc/cpu.md, section 10, 146.9 and
       26.2 in ci-10, 141.4 and 24.1 in ci-11
   * - V7
     - The output amplitude is still moving at the end of a code slot.
     - medium
     - Trim-line and base-line decoupling to vhi instead of vss, so the lines follow vhi's dip
       on a code change.
     - ``step`` bench, settle_amp_ns and settle_phase_ns
     - amplitude to 0.1 dB in 2.18 ns, phase to 1 deg in 1.74 ns after the launch edge
       (ci-7, extracted core; 4.46 ns before, schematic)
   * - L1
     - On the drawn core the PCell's own collector-to-emitter metal couples each steering node
       to its summing node (5.8 fF): word 0 leaks at -47 dB, single-bit weights are 10 % low and
       the phase spreads 5 to 6 deg over the words.
     - high
     - An equal coupling from each steering node to the opposite summing node cancels it.
     - ``words`` bench on the extracted core
     - leak -74.0 dB, phase spread 0.48 deg, weight error 1.44 % at tt and 1.84 % at
       slow_hot (extracted layout, ``signoff sim ... words``); the summing nodes grow from 89 to
       126 fF
   * - X1
     - At the corner crossings (ss MOS at -40 C; ff MOS at 85 C and low supply; passives against
       transistors) the word weight error reached 2.33 % with 56 ohm loads.
     - medium
     - Loads back to 44 ohm, then 30 ohm with a peaking inductor (V1).
     - ``make crossings`` (doc/crossings.md)
     - all rows met at the four crossings, weight error 0.82 to 1.03 % (crossings-3,
       extracted core; 1.29 to 1.61 % with 44 ohm in crossings-1)
   * - M1
     - The transistor benches drove the level shifters from sg13g2_buf_2, while the routed logic
       buffered its outputs with sg13g2_buf_1 into 81 fF a shifter (0.65 ns edges at the slow
       corner).
     - low
     - The flow buffers its ports with sg13g2_buf_2.
     - ``flow`` bench, the routed netlist's output cells
     - every output through sg13g2_buf_2, setup slack 1.94 ns, hold slack 0.121 ns (flow-2)
   * - M2
     - In ngspice the AC gain of the core's selft=0 HBTs drops by 0.17 dB at tt when an HBT with
       self-heating on stands after the core in the deck, and not when it stands before. The
       whole macro has such devices after the core, so every transistor bench carries it.
     - medium
     - None yet: the cause inside ngspice is not known, nor which answer is right. The model's
       block benches do not carry it, and the model's states agree with the transistors' in
       phase within 0.13 deg.
     - run order-1; ``model`` bench, state_phase_diff_max_deg and the mean S21 of both
     - open (doc/failures.md, item 34)

3. Runs
=======

The runs named in the table are listed below. Every run of the first cut used the schematic;
from this step on, the whole-circuit benches run on the extracted VGA core.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - run
     - what
   * - full-1
     - The first whole ``signoff run signoff/arivec.toml`` of the first cut (2026-12-20, schematic).
   * - settle
     - ``signoff sim signoff/arivec.toml BENCH --corner CORNER`` on the review repairs V2, V4, V5 and
       V7 (schematic), before the core was drawn.
   * - make layout
     - ``make layout``: the drawn core, signoff's DRC, LVS and extraction, the core bench and the
       extracted capacitances.
   * - ci-5
     - ``time .ci/run`` with an empty HOME on a clean clone of the commit that holds this table's
       circuits, on the 8-core machine of this session (extracted core).
   * - crossings-1
     - ``make crossings`` on the same commit (extracted core).
   * - ci-6
     - ``time .ci/run`` likewise on the next commit, which changed documents and pending rows only.
   * - v1-peak
     - ``signoff sim signoff/arivec.toml BENCH --corner CORNER`` for the gain, words, trim, step
       and ip1db benches on the peaked loads (extracted core).
   * - r9-ka
     - ``signoff sim signoff/arivec.toml BENCH --corner CORNER -j 1`` for crossings at the four
       corners, step at tt, bias at fast_cold and slow_cold and words at tt and slow_hot, on the
       core redrawn with the keep-alive bleeds (``make layout``: SIGNOFF PASS for vga_core).
   * - crossings-2
     - The words, gain and bias benches of ``make crossings`` on the peaked loads (extracted
       core).
   * - ci-7
     - ``time .ci/run`` with an empty HOME on a clean clone of the commit with the peaked loads,
       the keep-alive bleeds, the 3 ps transients and gminfactor 5 (extracted core).
   * - crossings-3
     - The same three benches on the core with the keep-alive bleeds (extracted core).
   * - ci-8
     - ``time .ci/run`` likewise on the next commit, which changed documents, pending rows and the
       crossings record only.
   * - ci-9
     - ``time .ci/run`` likewise on the commit that made the AC benches' 10 GHz lookup one
       function (the same figures).
   * - logic-1
     - ``signoff sim signoff/arivec.toml`` with the benches decoder, reset and flow on the logic as
       first built.
   * - flow-2
     - ``signoff sim signoff/arivec.toml flow`` with the ports buffered by sg13g2_buf_2.
   * - model-1
     - ``signoff sim signoff/arivec.toml model --corner CORNER -j 1`` at the four corners
       (extracted core).
   * - fault-1
     - The model bench at tt on a copy with the planted PPF fault applied (extracted core).
   * - order-1
     - ngspice on the model's core bench deck at tt, state 0, with the combiner or one
       follower-sized HBT with self-heating on added before or after the core.
   * - ds-tt
     - ``signoff sim signoff/arivec.toml BENCH --corner tt --samples 0 -j 1`` for trim, trimsweep
       and ip1db, the data of the datasheet's plots (extracted core).
   * - ci-10
     - ``time .ci/run`` with an empty HOME on a clean clone of the commit with the model, the
       reset test, the flow and the transient tolerances of doc/cpu.md, section 10 (extracted
       core).
   * - ci-11
     - ``time .ci/run`` likewise on the commit with the datasheet, the house style and the model
       bench's decks run through the AC benches' run_deck (the same figures as ci-10).
