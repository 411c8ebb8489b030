=====================
arivec design review
=====================

1. Scope
========

This table holds every fault that a review of arivec found, with the fix or the reason for none
and the test or run that covers it. R1 to R10 come from the review of the architecture plan,
case 1 from the second review, V1 to V7 from the review of the first cut on transistors, L1
from the drawn core, X1 from the corner crossings, M1 and M2 from the model and the logic's
flow, W1 to W4 from the review of the built macro, B1 and P1 from the work that followed it
(the base lines and the drawn PPF), and T1 from a review of the trim steps.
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
       26.2 in ci-10, 141.4 and 24.1 in ci-11; with the strapped and laddered core, the split
       input devices and the drawn PPF, 164.6 in ci-12, 171.9 in ci-13 and 164.6 in ci-14,
       over 150 (doc/failures.md, item 47)
   * - V7
     - The output amplitude is still moving at the end of a code slot.
     - medium
     - Trim-line and base-line decoupling to vhi instead of vss, so the lines follow vhi's dip
       on a code change.
     - ``step`` bench, settle_amp_ns and settle_phase_ns
     - amplitude to 0.1 dB in 2.18 ns, phase to 1 deg in 1.74 ns after the launch edge
       (ci-7, extracted core; 4.46 ns before, schematic), against the slot's end. Still
       stands: on some transitions the amplitude keeps moving after the slot.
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
     - See W2, which found the cause.
     - run order-1; ``model`` bench, state_phase_diff_max_deg and the mean S21 of both
     - closed by W2 (doc/failures.md, items 34 and 35)
   * - W1
     - Each steering node is one Metal2 strip of about 14 ohm fed at one end, and no simulated
       netlist holds its resistance: a ladder of it puts word_weight at 15 % at tt.
     - high
     - Each strip fed at the centre of its out devices through a TopMetal2 lane and strapped on
       TopMetal1 and TopMetal2, one via column an emitter, the dumps and trim cells balanced
       about the feed. layout/strips.py adds the straps (and the base lines, B1) to the
       extracted netlist as a ladder from the drawn geometry, since signoff's extraction gives
       no resistance there (a 'tool:' row in signoff/pending).
     - ``words`` and ``trimsweep`` on the netlist with the ladder; ``make layout`` prints the
       simulated drop
     - old layout with the ladder 15.05 % (strips-old); conducting emitters within 0.047 mV at
       the full word, 0.066 mV along the strap (``make layout``); word_weight 0.86 % at tt and
       1.09 % at slow_hot (ci-13, extracted core and PPF)
   * - W2
     - ngspice's VBIC load lends a self-heating device's rise to the selft=0 devices loaded
       after it, so every whole-macro figure depended on device order.
     - high
     - selft=0 on every HBT of every deck, the static rise at tt as dtemp on the followers
       (11.5 K), the vcm diode (9.6 K) and the input devices (10.2 K).
     - tests/test_selft.py (a two-device deck in both orders, one current; every HBT of the
       macro at selft=0); every row rerun
     - one current in both orders (3.17 against 6.63 mA with one device self-heating); at tt on
       the old layout rms phase 0.743 deg, mean S21 -2.92 dB, headroom at slow_cold 0.618 V (run
       w2); the model's mean S21 0.125 dB above the transistors', against 0.2 to 0.33 dB
   * - W3
     - The typical die's zero word was 17, while the reset word, the documents and the
       untrimmed rows took 14, so three words of the span below were spent before any mismatch.
     - medium
     - The reset word, the benches and the documents take the typical die's 17. The pedestals
       stay at 5 and 3 units, which puts the corners' zero words (13 to 17 with the PPF drawn)
       about the DAC's middle; pedestals of 6 and 2 centred the typical die but left slow_hot at
       word 12 (doc/failures.md, item 40).
     - ``trim`` bench's word at the four corners; ``trimsweep``'s zero word
     - trim words 17, 13, 14 and 17 at tt, slow_hot, slow_cold and fast_cold; trimsweep's
       zero words 16, 13, 14 and 17 (ci-13, extracted core and PPF)
   * - W4
     - By estimate the input devices' own emitter resistance sets most of the die's I/Q
       imbalance.
     - medium
     - A mismatch budget (``make budget``, doc/budget.md): the input group carries 60 % of the
       imbalance variance, so each side's Nx = 5 input device became five separate Nx = 1
       devices. The trim DAC's units grew to 2 x 4 um and I_fix to 47 units, so a sample's
       largest step stays under 0.15 dB.
     - ``make budget`` (budget-1, 32 seeds at tt); ``trimsweep`` on the eight samples
     - input group 0.129 of 0.168 dB (budget-1), the whole die 0.132 dB with the split
       (budget-split); on the eight samples span above 1.66 to 2.18 dB, below 1.43 to 2.22 dB
       (sample 4 misses, six attempts), steps at most 0.139 dB (ci-13, extracted core and PPF)
   * - B1
     - The steering base lines (0.3 um Metal2, one via a device, fed from the row's end) put
       about 10 ohm of strap and up to 45 ohm of line between each base and the drivers'
       decoupling: with them in the ladder word_weight reads 6.2 % at tt, the words lose
       monotonicity and their phase spreads by 10.9 deg.
     - high
     - Lines 0.8 um on Metal2 to Metal4, straps 1.3 um with six Via1, risers 1.2 um on Metal3
       and Metal4. The ladder holds the lines.
     - ``words`` with the base-line ladder
     - 1.19 %, monotonic, phase spread 2.26 deg (run bl-2); the RMS phase error at tt rose
       from 0.78 to 1.33 deg (ci-13, extracted core and PPF); the crossing codes' error rose to
       3.06 deg at slow_cold and the ripple bench needed 15 ns of settling (doc/failures.md,
       item 46)
   * - P1
     - The PPF was a schematic with estimated wire loads.
     - medium
     - Drawn by layout/ppf.py: identical branches in one orientation, buses between vss
       shields so that each branch's R and cross C are wired alike, four outputs of equal run
       (95.4 um) to the core's trunks; its own configuration signoff/ppf.toml; the macro
       simulates its extraction.
     - ``signoff run signoff/ppf.toml``; ``make layout`` prints the four output capacitances
     - SIGNOFF PASS for ppf (ci-13): DRC clean, LVS match, ppf_rms_phase 0.55, 1.02, 0.98
       and 0.92 deg at the four corners, outputs 10.28 fF each, both planted faults caught
       there; the macro's mean S21 about 0.8 dB lower than with the schematic
   * - T1
     - The mean trim step is 0.12 dB against the specified 0.1 dB, and no row held it.
     - low
     - Row trim_step_mean. Laws of 0.1 dB broke the span rows, so it stays unmet.
     - ``trimsweep``
     - 0.117 to 0.125 dB (ci-15, extracted)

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
   * - order-2
     - pytest tests/test_selft.py: the two-device deck in both orders.
   * - w2
     - ``signoff sim signoff/arivec.toml BENCH --corner CORNER -j 1`` for trim, words and model
       at tt and bias at slow_cold with every HBT at selft=0, on the layout before W1 (extracted
       core).
   * - strips-old, strips-new, strips-rc
     - words, trimsweep and trim at tt and slow_hot on the old layout with a strip ladder, on
       the strapped layout with its ladder, and signoff's extraction with parasitics = "rc" in a
       scratch configuration (extracted core).
   * - bl-0, bl-2
     - words at tt with the base lines in the ladder: the 0.3 um lines (with their
       capacitance lumped, spread along the ladder, and their resistance divided by 8 and 30),
       then the stacked lines (extracted core).
   * - w3-trim, f-trim-sh
     - trim at tt with pedestals of 6 and 2, and at slow_hot once the PPF was drawn (extracted
       core and PPF).
   * - budget-1, budget-split
     - ``make budget`` in a clean clone of the core before W1: the nominal die and 32 seeds at
       tt, each group mismatched alone; and a diagnostic copy with five Nx = 1 input devices
       a side (extracted core).
   * - w4-trimsweep-mc, dnl-trimsweep-mc, ifix-trimsweep-mc, noppf-tsmc
     - trimsweep on the eight samples at tt with the input devices split, with the DAC's units
       at 2 x 4 um, with I_fix at 47 units, and with the drawn PPF's schematic and no wire loads
       (extracted core).
   * - ci-12
     - ``time .ci/run`` with an empty HOME on a clean clone of commit 4d46710: the strapped and
       laddered core, selft=0 everywhere, the split input devices, the trim at word 17 and the
       drawn PPF (extracted core and PPF). It failed: the ripple bench refused a window at
       slow_hot whose envelope was still settling, the planted PPF fault no longer failed the
       model row, and the reset bench's exit left the logic fault an error in place of a fail;
       164.6 CPU-minutes of user time.
   * - ci-13
     - ``time .ci/run`` likewise on commit f5d3335: ci-12's circuits with 15 ns of settling in
       the ripple bench, gmin stepping at 4x a step except at fast_cold, the reset bench's
       figure kept under a fault, and the PPF fault listed as a miss (extracted core and PPF).
   * - ds-tt2
     - ``make plots`` on commit f5d3335: trim, trimsweep and ip1db at tt, the datasheet's curves
       (extracted core and PPF).
   * - ci-14
     - ``time .ci/run`` likewise on commit 3fc9104: ci-13 with gmin stepping back at 5x a step
       (extracted core and PPF).
   * - step-base, step-a1 to step-a4
     - trimsweep at the four corners and on the eight samples at tt with the trim law as built
       and with four other laws (extracted core and PPF; doc/failures.md, item 50).
   * - ci-15
     - ``time .ci/run`` likewise on commit afd41e4: ci-14's circuits with the row
       trim_step_mean (extracted core and PPF); 62.0 CPU-minutes of user time.
