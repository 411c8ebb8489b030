# Design failures met

Each: symptom, cause, fix, and the run that showed it. Items 1 to 19 are schematic runs. From
item 20 on the VGA core is drawn, and each item says whether its run used the extracted core.
"Attempts" counts the recorded tries at a limit still missed.

## 1. VGA core

1. **Operating points stall on the idle VGA.** Symptom: a dev sweep of the 32 words of one path
   took 177 s and left 6 states unconverged (NaN). Cause: the kit's VBIC thermal network on
   HBTs at zero current (the idle VGA of each pair). Fix: selft=0 on every HBT of the core, with
   the reason in circuits/vga_core.spice; the same sweep took 4.9 s with every state converged.
   What is lost: the input pair's static rise of about 17 K (lower V_BE, more headroom).
2. **S21 of code 0 at -8.7 dB at slow_hot (limit -8 dB for the mean).** Run: the gain bench
   (arivec/reviewbench.py gain) at tt and slow_hot. Cause: the plan's 4 mA a side with Nx = 4 and
   the 6 mA emitter followers give less gain than the plan's budget (VGA +1.7 dB against +3.6 dB
   at tt; EF -2.0 dB against -1.3 dB). Fix: tails 10 mA (5 mA a side, Nx = 5) and EFs 8 mA
   (Nx = 10); the power stays near 95 mW against 110 mW. The VGA's low-frequency gain still sits
   about 1.9 dB under the hand figure; not located yet (doc/design_review.rst, R4).
3. **Degeneration resistor over the resistor model's current density.** Symptom: r3_cmc
   "Irb current density is greater than specified by jmax" warnings on the 6 um rsil at 5 mA.
   Fix: 10 um x 3.34 um, same 3.2 ohm: 0.5 mA/um, a quarter of the 2 mA/um that the kit's own
   layout cells take for rsil (ipspec in the kit's pycell technology file). The warning still
   shows at 10 um (step bench log at tt): the kit's model card sets no jmax, so the model uses
   its default, which is not the kit's rating. The same holds for the "V(i1,c) voltage is
   greater than specified by vmax" warnings on the rppd loads and rails: no vmax in the card.
   Left as they are; the kit's resistor ratings are checked again when the core is drawn.

## 2. Bias

4. **vcm too low, tail sinks at 0.28 V.** Symptom: dev operating point at tt: tail node 0.36 V.
   Cause: the first cut stacked two replica diodes under an emitter follower; its 2.2 V node
   starved the PMOS source and could not fit under 2.375 V at -40 C. Fix: one diode at the input
   pair's current density under a 550 ohm resistor, fed 1 mA: tail node 0.52 V at tt; headroom
   bench 0.62 V at slow_cold.
5. **vhi 2.08 V instead of 2.2 V.** Cause: the string's top resistor also carries the two trim
   translinear diodes' currents. Fix: resized for the total current.
6. **Trim law compressed (second review, case 1; design review R5).** Run: the trimsweep bench
   at tt (`signoff sim signoff/arivec.toml trimsweep --corner tt`, schematic).
   Attempt 1 (symptom: steps 0.157 dB falling to 0.031 dB, 0.60 dB below the measured 0 dB word):
   the PMOS copy feeding the translinear diode ran in triode above word 14; fix: 120 um PMOS.
   Attempt 1 also raised D from 13 to 16, since D = 13 spans exactly +-1.5 dB about word 14 and
   leaves nothing for the PPF's own imbalance (+0.27 dB at tt). Result: steps 0.195 to 0.076 dB,
   1.19 dB below the measured 0 dB word 17: still missed. Attempt 2: a 3-unit pedestal under the
   DAC word, so the trim devices never run at a few uA against 150 uA in their translinear partner.
   Result: +2.00 / -1.14 dB about the measured zero word 17, steps 0.157 to 0.073 dB: span down
   and largest step still missed. Raising the trim lines' decoupling from 0.5 to 2 pF changed
   nothing (same figures). Cause, from a fit of the measured curve: the Q-only law
   31 / (31 + T(w)) is a hyperbola (steps 1.5 x larger at word 0 than at word 31 by design), and
   the trim cell's share compresses at high T (about 13 % at word 31 against the DC law).
   Attempt 3 (fixed): the I trim cells, which the plan held at the fixed 0 dB word, take the
   complement of the word from a second copy of the DAC (its h and hb lines swapped), with
   pedestals of 6 (Q) and 3 (I) units and I_fix = 60 units. The Q/I ratio of two mirrored
   hyperbolas is nearly linear in dB (design law: 0.128 to 0.129 dB a step, +1.79 / -2.18 dB
   about word 14), and a compression common to both cells cancels to first order. The trim is
   still a pure current ratio, now on both paths; the plan's "trim on the Q paths" is kept in the
   DAC word's sense (a higher word lowers Q against I). trimsweep at tt afterwards: +1.91 /
   -1.83 dB about the measured zero word 16, steps 0.106 to 0.129 dB, monotonic, Q/I phase
   change 0.45 deg over the words. The trim cells also cost less gain (5.3 units each at word
   14 against 9.1 on each path before).

## 3. PPF

7. **Imbalance residue at the RC corners.** Symptom: with poles at 7.5 and 12 GHz the loaded
   PPF's imbalance moved 0.49 dB across the band at res/cap bcs. Cause: -20 % RC pushes the first
   pole into the band. Fix: C1 x 1.12, C2 x 1.03 (poles 6.7 and 11.7 GHz): 0.37 dB worst.
8. **PPF nodes 1 and 3 without DC.** Found by analysis before simulation: the constant-phase
   first stage left the Q bases with no DC path. Fix: node cm takes its DC from inp and inn
   through 1 kohm each.

## 4. Level shifter and base driver

9. **Level shifter slower than planned.** First cut 0.67 ns at tt; tried a tapered output, a
   wider latch, a symmetric output and coupling capacitors. Kept a 32/4 um latch: 0.46 ns at tt,
   0.65 ns at slow_cold, 0.77 ns at slow_hot (the plan's "well under 0.5 ns" missed at the slow
   corners; the code-update budget of about 1 ns for clock-to-output and shifter holds).
10. **Base-line tau 0.31 ns at slow_hot.** Cause: hv PMOS on-resistance at 85 C. Fix: 4 um per
    unit weight: 0.24 ns at slow_hot.

## 5. Benches and measurement code

11. **AC runs refused at slow_hot.** Symptom: "singular matrix" in 6 of 33 states' first Newton
    attempt; ngspice's gmin stepping then converged. Cause: acbench treated the warning as a
    failure. Fix: a run fails on error lines, non-convergence or missing data, not on the warning.
12. **A test that passed for the wrong reason.** The truncated-file test matched the word
    "truncated" in the case file's name. Fix: match the reason's text and cut the file inside a
    field.
13. **Sideband step detector too loose.** A 2 % envelope residual let a 0.1 dB step move the
    sideband by 2.7 dB. Fix: the ripple's second harmonic in the envelope model, threshold 0.3 %.
14. **One mismatch sample's trim failed: "Unable to find definition of model ...res_rppd".**
    Run: the first whole `signoff run` (tt sample 1, the deck of the trimmed word). Cause: the
    trim command runs its two band decks in parallel threads in one folder, and each rewrote the
    folder's .spiceinit (which loads the kit's OSDI models) as it started; one ngspice read it
    half-written. Fix: .spiceinit is written once, under a temporary name, and moved into place.
15. **Benches over the plan's CI time budget.** Run: full-1, at tt with about
    15 simulations sharing 8 cores: trim 7.7 min a run (budget 2), step 27.2 min (10), crossings
    11.3 min (4), ripple 33.8 min (12), ip1db 17.9 min (6); the whole run 41.5 min against the
    aim of 30. In ci-1, CI on a clean clone: 5.9, 22.0, 9.6, 26.6 and 14.3 min; 32.8 min in all. Cause: the cost of a time point. A 10 ns piece of the step deck alone took 144 s
    for 6314 points, 23 ms a point: the whole macro on transistors (17 level shifters and 20
    base drivers in PSP, every resistor an r3_cmc OSDI instance, the logic in d_cosim) at
    reltol 1e-4, and the 2 ps step that the 10 GHz waveform needs fixes the count of points.
    Sharing the cores adds about half again. Not fixed: the time-outs were raised to 60 minutes
    for step and ripple so that CI finishes; reltol and the level of the logic-side blocks are
    what is left to try, without a coarser step than the waveform needs.
16. **ngspice ended with a segmentation fault in the headroom bench.** Run: ci-2 (`.ci/run` on a
    clean clone of commit d188768), bias at slow_cold: "exit code -11" after the second of the
    deck's two transients; the first state's figures were the same as in full-1 and ci-1. 24
    reruns of the same deck, 8 and 16 at a time, all ended normally, so the cause is not known.
    The deck's control block kept the two states' minima in a vector made before the runs and
    assigned its elements from each later plot, inside a loop; it now forms each state's minimum
    in its own plot from scalars and carries it on as a shell variable (same figures at tt and
    slow_cold). If the crash comes back it goes on the pending list as a 'tool:' row.


## 6. Second step: review repairs, corners and the drawn core

17. **Tail sinks 10 % low, follower sinks high (design review V2).** Run: the bias bench at the
    four corners (schematic). Symptom: the 10 mA tails delivered 8.83 to 9.00 mA and the 8 mA
    follower sinks 8.10 to 8.71 mA. Cause: the NMOS reference diode sat at V_DS = V_GS, about
    0.95 V, while its copies sat at 0.39 to 0.42 V (tails) and 1.4 V (followers). Fix: the
    reference's drain is held at the tails' V_DS by a stacked device and a 1/100 replica of the
    tail switch (a wide-swing mirror without an amplifier), and the follower and string sinks take
    the same cascoded stack. Afterwards 9.91 to 10.23 mA (tails) and 8.05 to 8.15 mA (followers);
    the headroom row 0.626 V at slow_cold (was 0.607 V).
18. **Gain margin at slow_hot under 1 dB (design review V1).** Run: the gain bench at tt and
    slow_hot. Symptom: S21 of code 0 at -7.62 dB at slow_hot (schematic) against the -8 dB limit
    of the mean. Attempts and what each gave at slow_hot:
    1. The sink fix of item 17: about +0.35 dB (tails at 10 mA).
    2. Summing-node loads 40 to 50 ohm, +0.82 dB; 50 to 56 ohm, +0.28 dB, to -6.17 dB
       (schematic). The words bench then gave a weight error of 2.12 % at tt and 2.21 % at
       slow_hot at 48 ohm, against 2 %: the full word comes out compressed against the single
       bits, more so as the load grows. Four times the base-line decoupling took only 0.1 to
       0.2 points off it. Kept: 44 ohm, -6.72 dB (schematic).
    3. Followers of Nx 8 lost 0.2 dB; followers at 9 mA gained nothing on the extracted core
       (-7.73 dB either way), since the larger sinks and follower load the summing node too.
    On the extracted core the summing nodes carry 126 fF (item 24: 37 fF of it is the
    neutralization), and code 0 comes to -7.73 dB at slow_hot (gain bench, extracted core,
    44 ohm). 50 ohm gave -7.43 dB there but a weight error of 2.21 % at slow_hot (words bench,
    extracted core). In ci-5 the mean S21 at slow_hot was -7.83 dB, 0.17 dB from its limit.
    4. A frequency sweep of code 0 at slow_hot (AC deck of the gain bench, 1 to 23 GHz,
       extracted core) showed the VGA gain 3 dB down at 6.5 GHz and 5.2 dB down at 10 GHz: a
       single pole of the 44 ohm load with about 0.55 pF on each summing node. A peaking
       inductor of 444 pH in series with each load gave -5.24 dB at slow_hot (+2.5 dB), but
       the word weight error rose to 1.88 % at tt and 2.31 % at slow_hot, because the gain at
       10 GHz became more sensitive to the summing node's capacitance, which grows with the
       word (the on devices' C_bc and the DC drop).
    5. Kept: 30 ohm with 283 pH (the kit's inductor2, 2 turns, 64 um across, modelled from its
       geometry). The lower resistor keeps that sensitivity below that of 44 ohm alone and
       halves the word-dependent DC drop. Code 0 at 10 GHz: -5.96 dB at slow_hot, -3.02 dB at
       tt, +0.47 dB at fast_cold (gain bench); word weight error 0.92 % at tt and 1.21 % at
       slow_hot (words bench); mean S21 -6.04 dB at slow_hot (trim bench), all on the extracted
       core (runs v1-peak). Power at tt 101.9 mW (step bench).
19. **Trim span margin under its mismatch (design review V3).** Runs: the trimsweep bench at
    tt, slow_hot and fast_cold, then at every corner and on the eight mismatch samples
    (schematic). The kit draws a 10 % area error per HBT instance whatever its Nx, so the span's
    sigma was about 0.19 dB, most of it from the two single-device translinear pairs.
    Attempt 1: translinear diodes of eight Nx = 1 instances, trim cells of four instances,
    I_fix 57 units, Q pedestal 5 (zero at word 14.5): spans +1.83 / -1.90 dB at worst, but steps
    up to 0.154 dB (fast_cold), over the 0.15 dB row. Attempt 2: I_fix 60 units: steps 0.148 dB,
    spans +1.78 / -1.84 dB. Attempt 3: trim cells of Nx 12 at I_fix 45 units (the same law):
    steps 0.140 dB at the corners at first, then 0.151 dB at slow_cold, spans +1.65 / -1.71 dB.
    The steps at the ends of the word were 1.15 x those in the middle (1.37 x at -40 C). Cause:
    the eight-instance translinear diodes run at a fifth of the steering devices' density and lose
    less to their emitter resistance, so the cell with the small share steps too far. Attempt 4:
    200 ohm in each translinear emitter: steps 0.128 to 0.139 dB at the four corners, spans at
    least +1.63 / -1.69 dB. On the eight mismatch samples at tt: span up 1.70 to 2.19 dB, span
    down 1.43 to 2.09 dB (sigma 0.19 dB), steps up to 0.146 dB. What is left is not the trim's
    own mismatch but the die's imbalance: the zero word runs from 14 to 19 (sigma 1.6 words).
    Probing the four paths of eight dies showed about 0.15 to 0.2 dB of gain spread between the
    two VGAs of a pair, which no trim word can cancel. Five Nx = 1 input devices a side instead
    of one Nx = 5 narrowed it a little on eight dies (0.21 to 0.16 dB), not enough to redraw the
    core for, and was not kept. On the extracted core (trimsweep, 8 samples at tt, after item
    24) the spread is wider: the zero word runs from 13 to 22, span up 1.64 to 2.53 dB, span down
    1.09 to 2.19 dB, steps up to 0.141 dB. At the four corners the spans are at least +1.64 /
    -1.69 dB and the steps at most 0.139 dB (extracted core). The span down on samples 2 and 6
    stays in signoff/pending. Note that trimsweep finds its zero word from I+ and Q+ alone,
    while the trim procedure fits all four paths: on sample 2 trimsweep's zero word is 22 and
    the procedure chose 18 (ci-5), so part of the miss is the spread between the two VGAs of a
    pair, which the procedure averages. In ci-7 (the core redrawn with its keep-alive bleeds,
    whose extraction orders the devices differently, so each sample draws other values) the
    zero word runs from 13 to 20 and the span down misses on samples 5 and 1 (1.36 and
    1.46 dB).

## 7. Drawn VGA core

20. **Summing-node wiring three times the estimate.** Run: `signoff extract
    signoff/vga_core.toml` on the first floorplan: 109 fF on each summing node against the
    schematic's 30 fF. Cause: the vdd line ran 0.6 um beside each row's summing-node line
    (25 fF) and the two spines were 1 um apart (10 fF). Fix: the vdd line moved 2.8 um off and
    the spines 6 um apart, 89 fF. What is left is the length (four 82.5 um lines and a 197 um
    spine a side) and 5.8 fF a row of the PCell's own collector-to-emitter metal, which the
    one-row test cell shows alone. Not fixed: the core bench (`signoff run
    signoff/vga_core.toml`) prints a mean S21 at 10 GHz of -5.44 dB at tt and -8.21 dB at
    slow_hot on the extracted core, against -4.42 and -7.12 dB on the schematic with no wire
    loads (`signoff sim ... --schematic`). The extracted netlist with selft=0 added by hand gave
    -5.56 and -8.33 dB, so the loss is the wiring, not the self-heating that the extracted
    HBTs keep (the extraction does not carry the schematic's selft=0).
21. **PPF outputs loaded by 11.4 fF of trunk.** Run: the same extraction with the VGAs' rows in
    pairs (I+ P and N, then I- P and N): each PPF output's bases sat three rows apart, so each
    output ran an 81.6 um trunk. Fix: rows ordered so that the two bases of each output sit in
    adjacent rows under one straight 27.6 um trunk: 5.65 fF on each of ip, in, qp and qn. The
    core bench's mean S21 at tt rose from -5.75 to -5.44 dB.
22. **The core row was not measured.** Symptom: "core_rms_phase: ppf, bias, combiner,
    level_shifter, base_driver has no layout yet; not measured". Cause: a row of kind analog is
    measured only when every cell of its bench is drawn. Fix: the core bench lists the core
    alone and includes the other blocks' schematics itself.
23. **KLU lost an operating point at fast_cold.** Run: the core bench with noopiter and KLU:
    state 28 at fast_cold ended in "Transient op failed, timestep too small". The same deck
    without KLU converged every state, so the bench keeps noopiter alone.
24. **Steering nodes fed through to the summing nodes.** Run: the words bench on the
    extracted core: bit 0 weight -10 %, word 0 leak -47 dB and a phase spread of 5.4 to 6.5 deg
    over the words. Cause: the PCell's own collector Metal1 couples each steering node to its
    summing node by 5.8 fF, which carries the steering node's swing into the output whatever
    the word. A schematic with 5.7 fF MIMs in its place showed the same fault, and equal MIMs
    to the other summing node removed it. Fix: a Metal3 stub of the other summing node over
    each steering strip, 51 um beyond its spine, extracted at 5.79 fF against the direct
    5.80 fF. The two steering nodes of a VGA swing in antiphase, so the couplings cancel. Words
    on the extracted core (`signoff sim signoff/arivec.toml words --corner tt,slow_hot`):
    0.92 % and 1.32 %, leak -74.2 and -68.6 dB, phase spread 0.43 and 0.45 deg. Each summing
    node rises from 89 to 126 fF: 23 fF is the cross coupling itself and 11 fF the stubs'
    fringe to the substrate. These words figures ran with the extraction's own selft=1; with
    selft=0 (item 27) they are 1.44 % and 1.84 %, leak -74.0 and -68.4 dB, phase spread 0.48 and
    0.51 deg. That load costs 0.5 dB of VGA gain: S21 at code 0 at slow_hot
    went from -7.14 to -7.64 dB on the extracted core (`signoff sim signoff/arivec.toml gain`).
25. **Amplitude still moving at the end of each code slot (design review V7).** Run: the step
    bench at tt (schematic). Symptom: 0.14 to 0.35 dB over the last 2 ns of a slot; settling to
    0.1 dB took 4.46 ns from the launch edge. Cause: a code change draws the base lines' charge
    from vhi, which dips by up to 125 mV and recovers in about 1 ns. The trim lines, decoupled
    to vss and recharged by I_dac alone, lagged it, and so did the conducting base lines (0.15 ns).
    Fix: trim-line and base-line decoupling to vhi. Settling 2.04 ns, -0.06 to +0.004 dB over the
    last 2 ns. More vhi and vlo decoupling (8 pF) and 8 pF between them did not help.
26. **ppf_load ran on a stale VGA input model (design review V5).** The bench part was Nx 4 at
    4 mA over rppd with self-heating on. As the core draws it (Nx 5 at 5 mA, rsil, selft=0) the
    port-to-base gain fell 0.5 dB (schematic). The uneven case (+10 fF on qp and qn) gives -1.38
    to -1.80 deg of quadrature error and -0.16 to -0.50 dB of imbalance.
27. **The extracted core ran with self-heating on, and a trim run took twice as long.** Run: the
    trim bench at tt on signoff's extraction: about 10 s a state against 4.8 s. Cause: Magic's
    extraction drops instance parameters, so the extracted HBTs took the kit's selft=1, and the
    operating point stalls on the idle VGAs. Fix: layout/selft0.py writes the extraction with
    selft=0 on every HBT, as the schematic has it, and both configurations simulate that copy.
    Taken with the project's netlist in place, `signoff extract` wrote back the copy itself, so
    make takes Magic's extraction with the [vars] entry emptied.

28. **CI over its CPU budget (design review V6).** Run: ci-5, `time .ci/run` on a clean clone:
    217 CPU-minutes against 150. The benches' own settings (doc/cpu.md, sections 2 and 3) took
    the schematic benches from about 219 to about 110 CPU-minutes, but the extracted core, its
    configuration, the trim rows on eight samples and the two faults added more than that.
    Measured alone (-j 1), the benches and faults that CI runs add up to 197.6 CPU-minutes: the
    earlier per-bench shares, from run-folder wall times, were wrong (crossings 28, not 58).
    The extracted core costs 1.15 to 1.4 times the schematic in a transient, with the same time
    points, because its 80 tail-switch fingers are each a PSP instance. Shorter lead-ins, 2 ns
    power steps in ip1db, trim states reused over the band and gminfactor 4 took the benches to
    about 162 CPU-minutes (doc/cpu.md, sections 3 and 4). Rejected: trapezoidal integration
    at 4 ps ('timestep too small'), device bypass in the transients (no operating point),
    reltol 2e-3 (no fewer iterations), shorter ripple windows (sidebands 1 to 9 dB higher),
    gminfactor 100 or 1000 and source stepping (doc/cpu.md, section 7). Then a 3 ps maximum
    step in the transients (figures within 0.04 deg, 0.09 dB and 0.06 dBm of 2 ps at every
    corner, 23 to 27 % less CPU) and gminfactor 5 in the AC benches (92 figures within 1e-4 of
    gminfactor 4, a fifth less CPU). Fixed: ci-7 took 111 CPU-minutes and 19.8 minutes, and
    ci-8 130 CPU-minutes and 22.1 minutes (doc/cpu.md, section 9).
29. **V_CE warnings at fast_cold on the extracted core (design review R9).** Run: ci-5,
    crossings at fast_cold: 20 warnings, |V_CE| up to 1.63 V against the model's 1.6 V, on the
    input pairs of I- and Q- for about 8 ps at 23.2 ns, where code 40 hands both tails to I- and
    Q-. Cause, from a probed copy of the bench's deck: an idle VGA carries no current, so its
    steering nodes float to 0.23 V under vhi (2.13 V at fast_cold) and its tail node up to the
    base level (1.40 V). The make edge lifts the tail node to 1.82 V through the switch's
    gate-drain capacitance, then the opening channel pulls it to 0.47 V in about 80 ps. The
    falling emitters pull the PPF outputs down 75 mV through C_be, and the pair conducts while
    its collectors still sit at 2.12 V. The same probe gave 1.61 V on the schematic core, and the
    peak follows vhi almost one for one; which change after full-1 took it over the limit was
    not isolated. Attempts outside the core:
    1. 3 kohm in series with each selector gate line: no warning, but a peak of 1.58 V, and the
       step bench at tt settled in 2.85 ns (amplitude) and 2.10 ns (phase) against 2.20 and
       1.76 ns. Not kept.
    2. 8 pF on vcm in place of 2 pF: 10 mV less. Not kept.
    3. Kept: a 355 kohm rhigh bleed (w 0.5 um, l 120 um) from each tail node to vss, drawn in the
       core. An idle pair carries about 2 uA and the active tail gains 1.4 uA. On the extracted
       core with the bleeds (run r9-ka): no warning at the four corners, cross_err 1.789, 1.683,
       0.925 and 0.738 deg (fast_cold, tt, slow_hot, slow_cold); step at tt 1.76 deg, 101.96 mW,
       settling 2.17 and 1.74 ns; headroom 0.628 V at slow_cold; word weight error 0.91 and
       1.21 % at tt and slow_hot. The bias costs 0.08 dB of gain from the port to the bases at
       slow_hot (gain bench, -3.76 against -3.68 dB): the idle pair, on the same PPF outputs as
       the conducting one, now loads them with a biased base-emitter junction.

## 8. Model, logic and flow

30. **The fitted PPF invented a quadrature error.** Run: the model bench at tt while it was
    built. Symptom: the fit of the PPF's 16 branches to the block bench left -0.27 deg of
    quadrature error that the transistors do not show. Cause: the rppd bodies carry capacitance
    to the substrate at every internal node, which the branch elements alone cannot hold. Fix:
    a capacitance at each node in the model, fitted with the branches (model-1: the model's RMS
    phase error within 0.05 deg of the transistors' at the four corners).
31. **The model's diagonal states were off by 0.5 deg.** Cause: the core's output capacitance
    grows with the current steered to the summing node, and the first model held it fixed.
    Fix: an output capacitance linear in the steered current, fitted from the core's output
    admittance at two words (model-1: worst state 0.13 deg at slow_hot).
32. **The model's core bench did not converge at slow_cold and slow_hot.** Cause: ideal tail
    sources and ideal base-line sources in the block bench's fixture. Fix: tails that stop
    sinking near 0 V, base lines through a driver's resistance scaled to each bit's weight, and
    noopiter as in the AC benches.
33. **The transistor benches drove the level shifters with a stronger cell than the routed
    logic.** Run: the flow bench (logic-1). Symptom: the routed block buffered its outputs with
    sg13g2_buf_1, while benches/parts/logic.spice uses sg13g2_buf_2, and the part's comment put a
    level shifter's input at about 20 fF where it is 81 fF at tt (benches/dev/level_shifter_cin.spice).
    Fix: the flow buffers its ports with sg13g2_buf_2 (flow/config.mk), and the part's comment
    gives the measured load.
34. **An ngspice ordering effect moves the AC gain of the selft=0 HBTs.** Run order-1: the
    model's core bench deck at tt, state 0, with the combiner or one follower-sized HBT added.
    Symptom: the core and combiner lose 0.17 dB when an HBT with self-heating on (selft=1)
    stands after the core in the deck, and nothing when it stands before. The whole macro has
    such devices after the core (the followers and the bias tree), so every transistor bench
    carries it, and it is about half of the model's 0.2 to 0.33 dB offset in mean S21. Open: the
    cause inside ngspice was not found, and which of the two answers is right was not settled.
    The model's block benches do not carry the effect, and its states' phases agree with the
    transistors' within 0.13 deg, so the effect on phase is at most about that.
    Closed by item 35.

## 9. The drawn core made true, the trim span, the PPF drawn

Runs named here are `signoff sim signoff/arivec.toml BENCH --corner CORNER` on the extracted
core unless the item says otherwise; doc/design_review.rst, section 3, lists them.

35. **The cause of the ordering effect (design review W2).** ngspice's VBIC load keeps the
    thermal voltage of the last self-heating instance it loaded and hands it to the selft=0
    instances loaded after it. A two-device deck (tests/test_selft.py) gives 3.17 mA in one
    order and 6.63 mA in the other with one device at selft=1. Fix: selft=0 on every HBT of every
    deck, with the static rise at tt as dtemp where it matters: the followers 11.5 K, the vcm
    diode 9.6 K and the core's input devices (first 11.9 K for the Nx = 5 devices, then 10.2 K
    for the Nx = 1 devices of item 43), read from the thermal nodes of a transient with the
    thermal networks on. The translinear diodes rise under 0.3 K and run at ambient. The test
    requires one current in both orders and that every HBT of circuits/, the bench parts and the
    extracted core runs at selft=0. Runs w2 (old layout, tt): rms phase 0.743 deg against 0.75,
    mean S21 -2.92 against -2.98 dB, word weight error 0.66 % against 0.92 %, headroom at
    slow_cold 0.618 V against 0.628 V; the model's mean S21 sits 0.125 dB above the
    transistors', against 0.2 to 0.33 dB.
36. **The steering strips skewed the words (design review W1).** Run strips-old: the old layout
    with a ladder of its strips gave word_weight 15.05 % at tt (the review's 15.1 %) and 26.9 mV
    from feed to far end. Fix (layout/vga_core.py): the strip is fed at the centre of QO3 through
    a TopMetal2 lane and strapped on TopMetal1 and TopMetal2 over the whole row, with one via
    column on every emitter. The outs sit about the feed (16 against 15 units), the dumps outside
    them (15 against 16) and two trim instances at each end. layout/strips.py adds the straps to
    the simulated netlist as a ladder from the drawn geometry. Conducting emitters then sit
    within 0.047 mV at the full word, and word_weight reads 1.17 % at tt and 1.37 % at
    slow_hot (run strips-new, before items 37 and 43).
37. **The base lines' resistance broke the words at 10 GHz.** Run bl-0: with the base lines
    (0.3 um Metal2, one Via1 a device, fed from the row's end) in the ladder as well, word_weight
    read 6.21 % at tt, the words lost monotonicity, the phase of the 31 words spread by 10.9 deg
    and word 0 leaked at -48.9 dB. Spreading the lines' extracted capacitance along the ladder
    changed nothing (6.34 %); dividing their resistance by 8 gave 1.11 % and 1.8 deg. Cause:
    about 10 ohm of strap and via and up to 45 ohm of line sit between a device's base and the
    drivers' decoupling, so the bases are not grounded at 10 GHz and the shared lines carry RF
    between the rows. Fix: lines 0.8 um wide on Metal2 to Metal4, tied every 8 um; straps 1.3 um
    with six Via1; risers 1.2 um on Metal3 and Metal4. Run bl-2: 1.19 %, monotonic, phase spread
    2.26 deg. The lines stay in the simulated netlist. What is left costs phase: the RMS phase
    error at tt rose from 0.78 to 1.33 deg (runs strips-new and f-trim-tt).
38. **Layout slips while strapping (run strips-new).** 32 TV1.d errors, the stub's TopVia1 0.1 um
    inside TopMetal1 (cuts inset to 0.42 um); a stub coupled 1.7 fF into the strap of the row
    above (a shield on the row's own steering node takes it as part of the stub's coupling); the
    last row's strap had no spine over it (spines over every row); a Metal2 strip between
    devices carried current into the idle dumps' columns, 0.2 mV (emitter islands, 0.044 mV);
    TopMetal1 over the spines coupled each steering node to both summing nodes (holes, 158 to
    150 fF on the summing node).
39. **signoff's rc extraction gives no strip resistance.** Run strips-rc (a scratch
    configuration with parasitics = "rc"): four resistors of 0.03 to 1.1 ohm hang off each
    steering net's label into dead ends, with all 17 HBTs on one node. The 'tool:' row in
    signoff/pending says so, and the ladder of item 36 stands in.
40. **The trim bench spent three words below the zero word (design review W3).** The typical die
    took word 17 while the reset word and the documents took 14. A first fix moved the law's
    equal cells to word 13.5 (pedestals 6 and 2), which put the typical die at 16 (run w3-trim).
    With the PPF drawn (item 45) the slow corners sit 0.37 dB below tt: slow_hot took word 12
    (-0.42 dB at word 16, run f-trim-sh), which leaves its span above under 1.5 dB. Fix: the
    pedestals back at 5 and 3 (equal cells at word 14.5), so the corners' zero words run from 13
    to 17 about the DAC's middle, and the reset word, the benches, the testbenches and the
    documents take the typical die's 17.
41. **The input devices set most of the die's I/Q imbalance (design review W4).** Run budget-1
    (doc/budget.md, on the core before items 36 to 40): the input group carries 60 % of the
    imbalance variance (0.129 dB of 0.168 dB), the out and dump devices 31 % and the trim group
    30 %. Fix: each side's Nx = 5 input device as five separate Nx = 1 devices, which also match
    vcm's replica diode. The diagnostic run budget-split estimated the whole die's sigma at 0.132
    dB. Run w4-trimsweep-mc: zero words 14 to 17 on the eight samples, span below at least 1.72 dB.
    The split costs 0.35 dB of mean S21 at tt.
42. **A mismatch sample's largest trim step over 0.15 dB.** Run w4-trimsweep-mc: 0.159 dB on
    sample 2, with steps alternating by 0.025 dB (the DAC's LSB) and a larger step at bit 3.
    Attempt 1: DAC units of 2 x 4 um in place of 1 x 2 um (a quarter of the variance): 0.153 dB
    (run dnl-trimsweep-mc); the sample's whole law was 12 % steeper than the typical die's.
    Attempt 2: I_fix 47 units in place of 45, steps 4 % smaller: 0.147 dB at most, spans at
    least +1.60 / -1.67 dB on the eight samples (run ifix-trimsweep-mc).
43. **The mismatch budget's first run had no nominal die.** Without rows, `signoff sim
    --samples N` runs the samples alone, so `make budget` runs `--samples 0` first into its own
    folder. Still open: the input group alone spreads the quadrature error by 0.73 deg against
    0.48 deg with every group mismatched, a ratio with a chance of about 1.3 %; no cause was
    found, and it did not recur in budget-split.
44. **The PPF drawn costs gain.** A first layout with 188 um buses on the core's pitch lost
    1.7 dB; the compact filter with a fan-out to the core's trunks loses 0.8 to 1.0 dB against
    the schematic with its estimated loads, most of it the 40 fF that each stage-1 node sees.
    The model bench's fit of the two cm resistors went negative with a few fF between inp, inn
    and cm; Metal5 vss strips over the input taps brought it back to about 3 kohm. The kit's
    PCell library writes fixed-name files in /tmp, so two drawings at once break each other:
    layout/ppf.py draws in its own temporary folder (layout/vga_core.py does not yet).
45. **The planted PPF fault stopped reaching the model.** Once the macro simulates the PPF's
    extraction, the schematic patch left the model bench's figures exactly as they were
    (model_rms_phase 0.5608 deg on a patched copy). Fix: the same slip drawn, a patch of
    layout/ppf.py that the fault's build redraws (4.65 deg on a patched copy, caught).
46. **The stacked base lines slowed the code changes.** Run ci-12: the ripple bench refused
    code 16's window at slow_hot, whose carrier envelope still moved by 0.35 % of the carrier
    (limit 0.3 %) 10 ns after the code reached the VGAs, and the crossing codes' phase error rose
    from 0.8 to 1.8 deg to 2.0 to 3.1 deg; the step bench's amplitude settles in 3.03 ns against
    2.18 ns. Cause: each stacked base line carries 250 to 600 fF against 54 to 160 fF before
    (item 37), while the base drivers and their decoupling are sized by bit weight, so an LSB
    line's fall to vlo (its weak switch, 4.5 times slower than the rise) has a time constant near
    3 ns at slow_hot. Fix for the bench: each code held seven clocks, 15 ns to settle before its
    20 ns window, as the specification's definition allows (run ci-13). Not fixed in the
    circuit: the drivers of the low bits sized for the lines' own capacitance, which R2's equal
    drops must then be weighed against.
47. **CI over its CPU budget.** Run ci-12 took 164.6 CPU-minutes against 150: an AC state at
    slow_hot took 770 gmin-stepping iterations and 5,056 circuit equations, against about 575
    before the strapped, laddered core with 168 HBTs and the drawn PPF. The finger merge
    (layout/fingers.py) had already taken a third off each state. Attempt: gmin stepping at 4x a
    step in place of 5x except at fast_cold, since the trim's eight states took 15 to 43 % fewer
    iterations at tt, its samples and the slow corners (S21 the same within 2e-11). Run ci-13
    took 171.9 CPU-minutes with it, and a 64-state sweep of sample 1 then took 10,086 iterations
    at 4x against 8,170 at 5x, so the change was taken back. Run ci-14, with 5x and the ripple
    bench's longer settling (item 46), took 164.6 CPU-minutes. Still open: the operating
    point of a state is the cost, and no cut that holds at every corner was found here.
    Run ci-15, on the same circuits, took 62.0 CPU-minutes on a machine with nothing else
    running, every run about 2.7 times shorter (doc/cpu.md, section 13).
48. **The planted logic fault became an error.** Run ci-12: under the fault the reset bench
    counted 300 unknown output bits and 20 wrong reset states, and exited non-zero on the
    latter, so its row got no figure and signoff did not count the fault as caught. Fix: the
    bench exits non-zero on a wrong reset state only while no output is unknown, so the row
    fails on its own figure under the fault.
49. **The planted PPF fault no longer fails the model row.** Run ci-12: on the core as now built
    the drawn slip moves model_rms_phase from 1.16 to 3.70 deg at tt, under the row's 4.0 deg
    (4.62 deg over the band). The fault stays in, listed in signoff/pending as a miss;
    signoff/ppf.toml's own row catches it at 5.8 to 6.3 deg.

## 10. The trim's step

Runs named here are `signoff sim signoff/arivec.toml trimsweep` at the four corners and on the
eight mismatch samples at tt, on the netlist that `make build` writes (extracted core and PPF,
the core with its ladders). Each attempt changed circuits/bias.spice alone, in a scratch copy.

50. **The trim's mean step misses the specified 0.1 dB.** Run step-base: the span from word 0 to
    word 31 over 31 is 0.119 to 0.123 dB at the corners and 0.117 to 0.125 dB on the samples,
    and no row held it (trim_step bounds the largest step at 0.15 dB). The law was widened to
    keep 1.5 dB on either side of every corner's and sample's own zero word (items 19 and 40 to
    42). Cause: a fit of each die's curve to the design law puts the corners' imbalance at the
    law's equal cells 0.44 dB apart (slow_hot -0.15 dB, fast_cold +0.28 dB) and the samples'
    0.60 dB apart, while 31 steps of 0.1 dB span 3.1 dB. No law of that span can hold 1.5 dB
    either side at every corner. Fix: none kept. The row trim_step_mean (and its samples' row)
    stays in signoff/pending with the law as it was. Attempts, with the figures at the corners
    and on the samples:

    | attempt | I_fix, pedestals Q and I | mean step, corners | mean step, samples | span above, least | span below, least | samples: above, below, least |
    |---|---|---|---|---|---|---|
    | as built (step-base) | 47, 5 and 3 | 0.119 to 0.123 dB | 0.117 to 0.125 dB | 1.55 dB, slow_hot | 1.72 dB, fast_cold | 1.66, 1.43 dB |
    | 1 (step-a1) | 60, 5 and 3 | 0.100 to 0.104 dB | 0.096 to 0.105 dB | 1.30 dB, slow_hot | 1.41 dB, fast_cold | 1.39, 1.17 dB |
    | 2 (step-a2) | 60, 4 and 4 | 0.100 to 0.104 dB | 0.096 to 0.105 dB | 1.40 dB, slow_hot | 1.31 dB, fast_cold | 1.496, 1.07 dB |
    | 3 (step-a3) | 64, 4 and 4 | 0.095 to 0.099 dB | 0.091 to 0.099 dB | 1.33 dB, slow_hot | 1.14 dB, fast_cold | 1.495, 1.01 dB |
    | 4 (step-a4) | 50, 5 and 4 | 0.113 to 0.117 dB | 0.110 to 0.119 dB | 1.59 dB, slow_hot | 1.51 dB, fast_cold | 1.70, 1.35 dB |

    Attempt 1 set the design law to 0.0998 dB a step with the DAC's middle kept. The measured
    step ran 0.3 to 4.1 % above that law at the corners, where at 47 units it ran 0.3 to 3.8 %
    below it, so it stayed just over 0.1 dB at every corner (0.1001 to 0.1039 dB) and on three
    samples, and at every corner one of the two spans fell under 1.5 dB. Attempt 2 moved equal
    cells to word 15.5, the middle of the corners' zero words, which only traded the span above
    for the span below. Attempt 3 met 0.1 dB at every corner and sample, and left the span below
    at fast_cold 1.14 dB and on sample 4 1.01 dB. Attempts 1 to 3 broke rows that hold now and
    worsened the listed miss (1.43 dB on sample 4) by more than a tenth, so they were left out.
    Attempt 4 is the narrowest law that, by the fit, keeps every row where it holds now, and the
    run bore that out. It still misses 0.1 dB, keeps the span below at fast_cold only 0.013 dB
    above its limit and moves sample 4 from 1.43 to 1.35 dB. It was not kept, because the step
    stays unmet either way and the span is what makes a die trimmable. A bias current that
    tracks the PPF's RC corner to move the pedestals was considered and not tried, because the
    samples' spread alone (0.60 dB) already needs more than 3.1 dB.
