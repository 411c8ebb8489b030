# arivec block benches at the corner crossings

## 1. Corners

The sign-off corners pair slow MOS with worst-case passives and fast MOS with best-case ones.
`make crossings` runs each block's shortest bench once at the crossings that the supply,
temperature and process ranges also allow. It is not part of CI. The corners are defined in
benches/crossings/arivec_crossings.toml and listed below.

| corner | MOS | R, C | HBT | vdd | vdd_logic | temperature |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | 2.375 V | 1.08 V | -40 C |
| ff_hot_low | ff | bcs | bcs | 2.375 V | 1.08 V | 85 C |
| ss_fastrc | ss | bcs | wcs | 2.5 V | 1.2 V | 27 C |
| ff_slowrc | ff | wcs | bcs | 2.5 V | 1.2 V | 27 C |

## 2. Results

The figures below are from run crossings-3: the words, gain and bias benches of `make crossings`
(its command with those three benches and `-j 4`) on the core with the keep-alive bleeds and the
30 ohm loads with their peaking inductors. The level shifter, base driver and PPF rows are from
run crossings-1 (`make crossings` on the commit that CI run ci-5 tested), since those benches do
not include the core or the combiner. The VGA core is its extracted layout; the other blocks are
schematics.

| block | bench | figure | limit | ss_cold | ff_hot_low | ss_fastrc | ff_slowrc |
|---|---|---|---|---|---|---|---|
| vga_core | words | word weight error (%) | at most 2 | 1.03 | 1.00 | 0.82 | 1.00 |
| vga_core | words | monotonic | yes | yes | yes | yes | yes |
| vga_core | words | word 0 leak (dB) | | -72.7 | -106.9 | -70.8 | -78.4 |
| bias | bias | least V_CE of the stack (V) | at least 0.5 | 0.628 | 0.823 | 0.902 | 0.809 |
| bias | bias | tail_q current, code 0 (mA) | | 10.07 | 10.15 | 10.01 | 10.16 |
| bias | bias | tail_q V_DS - V_DSsat (V) | | 0.217 | 0.051 | 0.064 | 0.211 |
| ppf | ppf_load | imbalance residue across the band (dB) | at most 0.5 | 0.358 | 0.352 | 0.362 | 0.366 |
| combiner | gain | S21 of code 0 at 10 GHz (dB) | at least -8 | -3.97 | -2.22 | -4.43 | -1.51 |
| level_shifter | level_shifter | slowest delay (ns) | at most 1 | 0.648 | 0.500 | 0.547 | 0.384 |
| base_driver | base_driver | bit-4 line tau (ns) | | 0.177 | 0.134 | 0.165 | 0.129 |
| base_driver | base_driver | bit-4 line settling to 4 mV (ns) | | 1.43 | 1.12 | 1.31 | 0.99 |

Every row is met and no block stopped working. The tail sinks' saturation margin is thinnest
with fast MOS at 85 C and 2.375 V (51 mV) and with slow MOS against best-case resistors
(64 mV), against 53 mV at the sign-off corner slow_hot. An earlier run of the same benches with
56 ohm summing-node loads and the schematic core missed the word weight row at three of these
corners (2.27 to 2.33 %). With 44 ohm (crossings-1) the word weight error was 1.29 to 1.61 %
and code 0 came to -6.75 to -3.14 dB (doc/failures.md, item 18). Run crossings-2, on the peaked
loads before the keep-alive bleeds were drawn, gave the same word weights within 0.01 points and
code 0 0.06 to 0.12 dB higher.

The limits in the table are the specification's and the project's own rows. The code 0 gain
is held to the mean S21 limit as a guide only, since the row itself needs the 64 states.
