# Crossings

Each locked corner ties one transistor corner to one supply, one temperature and one corner of the
resistors and capacitors. Slow and cold run ss transistors with worst-case passives at 1.08 V, and
fast runs ff transistors with best-case passives at 1.32 V and -40 C. The specification lets the
supply and temperature take any value in their ranges at any process corner, and the kit's passives
vary apart from the transistors, so a block can stop working at a combination that no corner holds.
Such a combination is a crossing here. Before the corners count as closed, the shortest benches of
each block run once at every crossing below. They run outside CI, to keep CI near 30 minutes.

| Crossing | Transistors | VDD | Temperature | Resistors and capacitors | What it stresses |
|---|---|---|---|---|---|
| cold | ss | 1.08 V | -40 C | wcs | the locked cold corner: least gate drive for the buffers and the kick |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | fast devices with the least headroom and the most leakage |
| slow_best_passives | ss | 1.08 V | 85 C | bcs | least gm against the highest frequency and the smallest tank capacitance |
| fast_worst_passives | ff | 1.32 V | -40 C | wcs | largest swing with the lowest frequency and the largest capacitance |
| slow_inductor_tc | ss | 1.08 V | 85 C | wcs | the slow corner with the inductor's series resistance rising by aluminium's +0.39 %/K from 27 C |

The inductor model keeps its series resistance constant over temperature, since the specification
defines it by its Q. Its parameter tcside gives the resistance a first-order coefficient from 27 C,
and only the slow_inductor_tc crossing sets it (to 0.0039 per kelvin, 22.6 % more resistance at
85 C).

## Benches and rows

| Block | Bench | Figures | Row and limit |
|---|---|---|---|
| vco_ring with vco_bias | startup (lowest band from EN) | swing_mv | tank_swing, at least 300 mV |
| | | settle_ns | startup_time, at most 200 ns |
| | octaphase (all four codes from EN) | working_codes | function, 4 codes |
| vco_buffer | buffer_loop | phase_margin_deg | buffer_stability, at least 45 degrees |

The startup bench runs only the lowest band, so octaphase runs as well to cover every code. Both start at
enable, while the filter bypass still shorts the NTAIL filter resistor, so they do not judge the bias's
steady state. The sign-off judges that at fast transistors, 85 C, 1.08 and 1.32 V with the steady
bench (rows hot_ntail_offset and hot_steady_function).

## Running

`make crossings` runs every crossing and writes each one's figures, its verdict against the rows
and the command that made them to build/crossings/NAME/figures.txt, with all of them in
build/crossings/summary.txt. Where a locked corner differs from the crossing only in supply and
temperature, the runner calls `signoff sim` at that corner with `--at vdd=...` and `--at temp=...`,
which signoff writes into the deck's header. The mixed process and passives corners and the
inductor's coefficient have no locked corner, so the runner writes their decks itself, with the
kit's corner libraries in the order that signoff uses (octavco/decks.py). At most three ngspice
processes run at once. The exit code is non-zero when a row is missed or a figure is
missing.

## Results

From `make crossings CROSSINGS_FLAGS="--jobs 3"` on commit f7569d3, the NQS tank with the drawn ring
as its extraction (each varactor's units folded, the same circuit without mismatch) and the bias and
buffers as schematics.

| Crossing | swing_mv | settle_ns | working_codes | phase_margin_deg | Verdict |
|---|---|---|---|---|---|
| cold | 402.6 | 76.5 | 4 | 101.8 | met |
| fast_hot_low | 456.8 | 72.7 | 4 | 113.4 | met |
| slow_best_passives | 445.9 | 79.2 | 4 | 96.4 | met |
| fast_worst_passives | 461.5 | 61.8 | 4 | 133.2 | met |
| slow_inductor_tc | 267.1 | 183.3 | 1 | 106.8 | missed |

The slow corner with aluminium's coefficient on the inductor misses two rows on the NQS tank. The
lowest band swings 267 mV against the 300 mV of tank_swing, and its outputs still switch rail to
rail at 183 ns. In octaphase only the top code works. RANGE 0, BAND 0 had 13 full periods where
the measurement needs 21, and in codes 01 and 10 the outputs did not switch rail to rail. The
varactors' NQS loss lowers the tank's Q, and with the inductor's Q near 8.2 at 85 C the swing falls
further. The buffers now divide their input to about 0.72 at slow, against 0.89 for the first cut,
so the smaller swing at their gates is the likely cause of the two codes that did not switch rail
to rail. The crossing was not run with the first-cut buffers to tell the two apart.
The specification defines the inductor by its Q of 10 at 1.1 GHz, so this case is the project's own
margin test, and it stands in signoff/pending as crossings:slow_inductor_tc. It was not mended.

On the quasi-static tank (commit 6ee2633, same command with `--jobs 2`) every crossing met its
rows:

| Crossing | swing_mv | settle_ns | working_codes | phase_margin_deg | Verdict |
|---|---|---|---|---|---|
| cold | 485.7 | 64.2 | 4 | 87.0 | met |
| fast_hot_low | 543.5 | 58.3 | 4 | 102.1 | met |
| slow_best_passives | 541.7 | 65.2 | 4 | 88.6 | met |
| fast_worst_passives | 536.0 | 50.7 | 4 | 112.7 | met |
| slow_inductor_tc | 349.3 | 111.4 | 4 | 95.1 | met |

The slow corner with aluminium's coefficient on the inductor is the tightest case. Its Q falls
from 10 to about 8.2 at 85 C, which takes the swing from about 470 mV at the slow corner to 349 mV and
the start-up from 78 to 111 ns.

The first cut, on commit 23977c8 (schematic), missed this crossing: with aluminium's coefficient the
ring did not start in the lowest band (0.16 mV of tank noise after 260 ns), and only the two
high-range codes worked. The revised switching pair, which starts every code at slow with its own
tail 25 % short, mended it.
