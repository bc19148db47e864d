# Design notes

Failures met while designing, each with its cause and fix. Figures come from the schematic. Where a
note says ring-only, the run used the ring and its inductors with plain sources for the bias and no
buffers, outside sign-off.

## Top code far above the high range

The first ring, with no fixed capacitance, tuned the top code (RANGE 1, BAND 1) from 1.05 to
1.42 GHz at typical, while the low range stopped at 0.917 GHz (ring-only). The varactors see a large
swing at the top, so their cycle-averaged capacitance at VTUNE 0.1 V is well above the small-signal
minimum, and the bank steps came out smaller than their MIM values at that end. The fix was 0.5 pF
a side of fixed MIM (0.25 pF across the tank), a 1.5 pF VCOMP coupling capacitor and Ca = 0.6 pF.

## No start-up at the slow corner

With a 24u switching pair the whole VCO did not start at the slow corner in the lowest band
(startup bench): the tanks stayed at the noise level. At 85 C and 1.08 V the 24u devices ran at
about 0.73 V of VGS, so their gm, already shared with the triode coupling devices below them, was
too low against the loaded tank. The pair went to 48u (coupling devices to 240u, keeping 5:1). The
same bench then gave 326 mV of swing and rail-to-rail outputs 118 ns after enable.

## Phase spacing under mismatch

The first phase runs at typical gave up to 2.6 degrees (phase bench, 8 samples). The tank phases
themselves were off by up to 2 degrees, so the ring, not the buffers, set most of it. The kit's
mismatch model draws one length and width offset for each instance, 2 nm of L at any size, which
is 1.5 % of a 0.13u device. The switching, coupling and varactor devices are now written as the
four units that a common-centroid layout draws, and the varactors use L = 2u at the same area.
The spread fell to 0.6 to 1.35 degrees at typical, and the buffers, now three units a side, add
little.

## Reverse phase order is stable once running

A ring-only transient at typical, kicked core by core in the reverse order with the tails already
on, stayed in the reverse order for 100 ns, about 2 % lower in frequency than the forward order.
Both orders of a four-core ring are stable when the coupling is nearly real. A start from enable
ended in the forward order at typical in every case tried, even after a 3 mA reverse kick 6 or
10 ns after enable, with or without the ring's own start-up kick (reverse bench, top code). The
forward order grows faster during start-up. The start-up kick of core A and then core C is kept,
since it selects the forward order without relying on that margin.

## Start-up kick came too late at the fast corner

With the kick delay at 21 ns, the oscillation at the fast corner had grown from noise to 96 mV
before the kick of about 80 mV arrived, so the kick no longer chose the order. The delay RC went to
26 kohm and 0.49 pF (about 9 ns to half VDD), which puts the kick at 11 to 17 ns after enable across
the corners, while the tanks still hold only noise (below 0.2 mV).

## Supply pushing at the cold corner

Pushing at mid-band reaches 51 MHz/V at cold in RANGE 1, BAND 0, against 25 MHz/V allowed, and
21 MHz/V at typical in the top code (whole sign-off run of commit 1f9dca4). The upper codes
have the highest tank resistance, so the swing asks for more than the supply allows and the pair is
voltage limited. The swing then follows VDD (about 3 % for 50 mV at cold), and the varactors, biased
near the knee of their C-V curve at VTUNE 0.6 V, turn that into frequency. A ring-only run with an
ideal 2 mA tail at typical showed 3.6 MHz/V against 31.6 MHz/V with the real tail, which places the
cause in how the stack runs out of headroom rather than in device capacitance.

Attempts, all ring-only at cold in RANGE 1, BAND 0, VTUNE 0.6 V, pushing from 1.055 and 1.105 V:

| Attempt | Pushing |
|---|---|
| as designed (80u tails, 48u pair) | 53 MHz/V |
| 1. tails twice as wide (160u), lower VDSAT | 63 MHz/V |
| 2. switching pair twice as wide (96u), lower VGS | 46 MHz/V |
| 3. VCOMP at 1.2 V instead of 0 V | 41 MHz/V |
| 3b. VCOMP at 0.6 V | 42 MHz/V |
| 4. 5 pF on each tail node (at typical, top code) | no change |

The sign of the pushing reverses between VTUNE 0.3 V (-22 MHz/V) and 0.6 V, so the varactors'
amplitude-to-capacitance conversion is the lever. Centring the varactor's C-V transition on the
mid-band bias, or holding the swing below the voltage limit, are the next steps. The row stays in
signoff/pending with its figure.

## Octaphase bench too slow for CI

The octaphase bench took about 16 core-minutes a corner and ran out of time at typical. Its tank
noise sources drew a new value every 10 ps, which held the time step down for the whole run. They
now hold each value for 1 ns, with the rms current scaled to that bandwidth.

## Thin start-up margin at the slow corner

With one of the four units of every tail left out (1.5 mA each), the whole VCO does not start at
the slow corner in the lowest band (startup bench, 0.2 mV of swing after 260 ns). With 2 mA it
starts and swings 321 mV. The small-signal loop gain there is therefore below about 1.3, which
leaves little room for the tail current's spread. The switching pair went from 48u to 80u a side
(coupling pair 400u, 5:1 kept). With every tail 25 % short (IREF at 75 uA) the revised tank then
started at slow in every code, VTUNE 1.1 V, VCOMP 1.2 V, and swung 316, 301, 293 and 271 mV in
RANGE, BAND 00, 01, 10 and 11 after 260 ns (own deck, schematic). A tail unit left out of every
core now still swings 380 mV, so the planted fault short_tail, which relied on the thin margin, no
longer fails tank_swing. It was replaced by tail_decode, a tail decode wired to the bank switch
lines instead of RANGE and BAND, which gives the lowest band 1.25 mA and 226 mV (startup bench,
slow, schematic).

## Phase spacing at the edge of its limit

With the ring written as units, the worst step error over the 64 mismatch samples of a whole run
came to 1.99 degrees (whole run of commit 1f9dca4), then 2.18 degrees (CI run of commit 5502929),
and with the tails split into four units as well 2.26 degrees in one cold sample (CI run of commit
88e4b14). The spread of the steps is about
0.5 degree sigma at every corner, so the worst of 64 samples sits right at the 2 degree limit.
Every change of the netlist draws a new set of samples, which is why the worst figure moves by a
few tenths between runs. A deterministic 10 fF step on one tank moved the adjacent steps by 0.6
degree (ring-only, typical), and by 0.46 degree with coupling devices of twice the length, so a
stronger coupling is the next lever. The row stays in signoff/pending with its figure.

## Reverse record too short in the lowest code

In the CI run of commit 5502929 the reverse bench at typical counted only three codes as forward.
The lowest code had not turned: its 25 ns record held 20 periods at 0.86 GHz, one fewer than the
measurement needs, so that code went unmeasured. The record is now 30 ns (80 to 110 ns), and all
four codes measure and end forward at typical and fast.

## Terminal voltage taken to the substrate

The first stress bench took every pair of terminals, the bulk included, and read 1.81 V at typical
in the top code: a tank node swings above VDD by its own amplitude, so drain to substrate and the
coupling devices' gate to substrate pass 1.65 V at any useful swing. The 1.65 V of the kit is a
thin-oxide gate limit, and an inverted channel sits near the source, so the row now takes
gate-source, gate-drain and drain-source voltages and prints the junction voltage apart, ungated.
At fast in the top code the row reads 1.28 V (CI run of commit 88e4b14).

## Pushing in the upper codes

With 2 mA in every code the upper codes were voltage limited at 1.08 V, and pushing reached
47.9 MHz/V at cold in RANGE 1, BAND 0. Each core's tail is now eight units of 0.25 mA, and vco_bias
switches three of them with RANGE and BAND through a series device in each switched unit's drain,
so the gates on NTAIL never move. A core draws 2.0, 1.75, 1.5 and 1.25 mA in RANGE, BAND 00, 01, 10
and 11. On the schematic the pushing bench then gave at most 4.1 MHz/V at tt, slow and fast, and
20.3 MHz/V at cold in RANGE 0, BAND 0 (`signoff sim signoff/octavco.toml pushing --corner cold`
with every code). One RANGE change from 0 to 1 at typical inside one transient (own deck) kept the
forward order, moved the frequency from 0.885 to 0.962 GHz and dipped NTAIL by 14 mV, back within
2 mV 27 ns later.

## Pushing after a supply step at cold

After the 50 mV supply step the cold corner still reads 25.4 MHz/V in RANGE 0, BAND 0 and
25.6 MHz/V in RANGE 1, BAND 0 (schematic), against the project's own 25 MHz/V. At cold the
varactor's C-V knee sits on VTUNE 0.6 V (KVCO 350 to 570 MHz/V there, against 130 to 200 MHz/V at
the other corners), and the lowest codes are still partly voltage limited, so the swing rises
3.3 % for 50 mV. Tail units of L = 1u left it unchanged, a 30u varactor raised it (25 and 31 MHz/V
in codes 00 and 10), and a 48u switching pair lowered it to 17.9 and 12.5 MHz/V but moves K by
about 0.025 and gives back start-up margin. On the extracted ring with the final circuits the cold
corner gives 20.5 MHz/V static and 31.9 MHz/V after the step in RANGE 0, BAND 0 (`signoff sim
signoff/octavco.toml pushing --corner cold --at range_bit=0,1 --at band_bit=0,1` on commit 145dd48).
With the larger buffers that were tried and taken out, the same case gave 10.1 and 25.8 MHz/V. The row stays in signoff/pending with its figure.

## VCOMP step spent in its first half

With the VCOMP wells tied straight to VCOMP, 0 to 0.6 V moved K by 0.050 and 0.6 to 1.2 V by only
0.002 in the top code at typical (own deck, schematic), because the varactor is fully inverted by
0.6 V. The wells now sit on a 64 kohm and 105 kohm rppd divider at 0.62 VCOMP, which puts the C-V
step between the three settings. The split still moves with temperature (0.034 and 0.022 at slow,
0.019 and 0.041 at cold in the top code), and the tuning bench still closes every corner with one
VCOMP value.

## Tail switch drop

The 20u drain switch of a switched tail unit drops 46 to 53 mV at cold instead of the 15 mV
estimated, so a switched unit runs about 2 % low. The unit still has 0.34 V of Vds against a Vdsat
of 0.21 V (own .op deck, cold), so the switch was kept and its comment gives the real drop.

## Largest stress in the lowest band

With the tail following the code, the largest swing at fast is in RANGE 0, BAND 0 (0.906 V peak
differential at VTUNE 0.1 V, schematic), and the stress bench now runs every code. The largest
terminal voltage is 1.36 V, in RANGE 1, BAND 0.

## Layout asymmetry seen as phase error

The first drawn ring gave 1.74 degrees at fast in RANGE 1 on the ring bench (extracted, no
mismatch) against 0.07 degree on the schematic. With the wiring capacitance removed from the
extracted netlist it gave 0.09 degree, so the wiring alone caused it. The trunk and track orders
gave P-side and N-side nets different neighbours, and N ran on a wide TopMetal1 bar along the tail
side. The trunks and channel tracks are now mirrored P to N, the frame gate lanes run side by side
on Metal5 and N reaches its trunk on narrow Metal5. The worst step went to 0.84 degree at fast and
1.08 degree at cold in RANGE 1 (ring bench, extracted), with each N node still about 8 fF heavier
than its P node and each gtn about 6 fF heavier than gtp.

Three more causes were found in the extraction (a script that sums the capacitors on each net).
The P bus now carries a 170 um Metal5 line like N's, and a second gtp lane runs beside the gtn
lane, which brings every P and N pair within 0.4 fF. The D to A link ran its two long lines 0.8 um
apart, which made core D about 2 fF heavier, and it now runs down A's trunks 6 um apart like the
B to C link. The tail nets of D, C, B and A lay side by side in the tail channel and coupled about
30 fF each to the next, with nothing closing the loop from A back to D, so each tail net now keeps
to its own tracks with a VSS track between cores. The ring bench then gave 0.34 degree at cold and
0.21 degree at fast in RANGE 1, and 0.21 degree at cold in RANGE 0 (extracted, no mismatch).

## Layout rules and extraction

- Magic counts the bend of a two-leg rppd as 1.18 um of body, so each leg is drawn (L - 1.18)/2.
- Core trunk via stacks that landed in the tail channel shorted to the tail units' Metal3 drops.
  The tail lanes now reach their tracks through risers beyond the ends of the row.
- MIMs over the kit's 5625 um2 are illegal, so the large ones are drawn and written as equal
  parallel units.
- Magic's netlist, a device a finger (1364 MOS devices), ran the stress bench in 5.7 times the
  schematic's CPU. Each unit's fingers are merged back into one device (164 devices), which runs in
  1.2 to 1.3 times the schematic's CPU and keeps one mismatch draw a unit as in the schematic.
- The stress bench probed core nodes as v(xdut.xring.xa.sp), which a flat extracted netlist does
  not have. It now probes the flat names (xa_sp), so it runs on the drawn ring's extraction only,
  and `signoff sim ... stress --schematic` fails.
- `signoff extract` refuses a layout that does not match its schematic, so the planted layout fault
  stopped the build instead of failing LVS. `make layout` now leaves the netlist out in that case
  and says so, and LVS catches the fault.

## Extraction lowers the frequency

The extracted ring ran 2.5 % lower than the schematic at fast in RANGE 1 (ring bench), and at slow
the top of the low range fell to 1.0672 GHz with VCOMP at 0 V, against 1.07 GHz (tuning bench,
extracted). The extracted wiring is about 10 pF over the ring, well above the estimates it
replaced. The fixed tank capacitance went from 0.87 to 0.62 pF a side, and the tuning bench picks VCOMP at
0.6 V at typical again.

## Phase error budget

The phase_spacing row is judged at VTUNE 0.6 V, BAND 1, in each range, so the budget is built there,
at the slow and cold corners. `make phase-budget` (octavco/budget.py) runs the phase bench without
statistical mismatch, once nominal and then with one unit of each device group offset by the kit's
one-sigma mismatch, one group at a time, in a copy of the netlist under build/budget. The threshold
offset (3.9 mV um / sqrt(W L) for LV NMOS, 2.2 mV um for LV PMOS) is a source in series with the
unit's gate. The length offset of 2 nm, the width offset of 4 nm and the kit's mobility factor go
into w and l, scaled together to one joint sigma towards less current, and a varactor takes more
area instead. A MIM takes 1 % / sqrt(area in um2). Only core A, or buffer 1, uses the edited copy
of its cell. The offsets go in at 3 sigmas (10 for varactors and MIMs) and the step changes are
scaled back, which assumes a linear response at that size.

Every unit of a group at each of its positions moves the eight steps by the same pattern rotated
around the ring. A step's variance is therefore u (P / 8) times the pattern's sum of squares, with
u units at a position and P = 8 positions for a device of one tank side or one output, or 4 for a
device of one core (tails, bank switches). The groups add in squares.

Step sigma in degrees, schematic, first cut (circuits of commit 78bc9f2), from
`python3 -m octavco.budget`:

| Group | slow, RANGE 0 | slow, RANGE 1 | cold, RANGE 0 | cold, RANGE 1 |
|---|---|---|---|---|
| switching pair | 0.193 | 0.114 | 0.184 | 0.049 |
| coupling pair | 0.173 | 0.145 | 0.147 | 0.159 |
| tail | 0.097 | 0.310 | 0.436 | 0.695 |
| VTUNE varactor | 0.117 | 0.163 | 0.129 | 0.181 |
| VCOMP varactor | 0.027 | 0.037 | 0.027 | 0.042 |
| bank switch | 0.004 | 0.018 | 0.009 | 0.024 |
| MIM | 0.047 | 0.016 | 0.048 | 0.016 |
| buffer | 0.523 | 0.465 | 0.559 | 0.442 |
| total | 0.605 | 0.612 | 0.760 | 0.861 |

The budget agrees with the statistical runs to about 12 %. `signoff sim signoff/octavco.toml phase
--corner cold --samples 8 --at range_bit=1` (and range_bit=0) gave a step sigma of 0.774 and 0.679
degree over the 64 steps of each, less the nominal steps, against 0.861 and 0.760 from the budget.
Eight samples give the sigma to about 10 %.

On the revised tank with the tail following the code (seven units on at RANGE 0, BAND 1, five at
RANGE 1, BAND 1) the totals were 0.752 and 0.762 degree at cold and 0.567 and 0.654 at slow
(RANGE 0 and 1), with the buffer at 0.45 to 0.61 and the tail at 0.34 and 0.38 at cold.

## Buffers set most of the phase error

The buffers were expected to add little, since each one centres its input on its own trip point.
They are the largest group in the budget. The feedback resistor holds the gate at the output's
mean, not at the trip point, so a trip offset is only partly taken out as a change of duty cycle,
and the rest moves the rising edge by the offset over the input's slope. The threshold offset is
most of it: one NMOS unit moves a step by 0.21 degree and one PMOS unit by 0.20 degree at cold,
RANGE 0, against 0.05 and 0.08 degree for their geometry. Units of twice the length and twice the
width (four times the area, same W/L) cut the buffer's share from 0.537 and 0.378 to 0.221 and
0.200 degree at cold (first-cut tank), and lowered the frequency by 1.3 to 1.9 %. On the revised
tank with the extracted ring they were tried twice and taken out again. With a 2 pF coupling MIM
(divider 0.9 against the larger gate) and the 26 kohm feedback resistor, the self-bias took about
58 ns, and at fast the top code started only 93 ns after enable in the reverse bench, which then
counted three forward codes. With 1.5 pF and 13 kohm the resistor loaded the tank more, and only
two codes ended forward (reverse bench, fast, extracted). The buffers are the first-cut ones, and
their share of the phase error stays open.

## Tail mismatch at cold in the high range

The first cut's tails gave 0.70 degree at cold, RANGE 1, where the cores run voltage limited, so a
tail's current turns into swing and the varactors turn swing into frequency. Tails that follow the
code cut this to 0.383. Units of 20u by 1u, with the bias diode at 8u by 1u, cut it to 0.133 (budget
trial on the revised tank). The same units on the first-cut tank, behind the 2.5 kohm and 2 pF tail
filter, slowed start-up at slow to 198.6 ns, and on the revised tank to 133 ns (startup bench,
extracted ring). At enable the 100 uA reference has to slew NTAIL over about 6 pF, which takes more
than 30 ns before the tails are on. The filter MIM was taken out, and the 32 tail gates (about
4 pF) with the 2.5 kohm rppd give the filter a time constant near 10 ns.

## Mending the budget

Each trial is a copy of the circuits under build/trials with one change (`python3 -m octavco.budget
--circuits build/trials/NAME`, schematic). Columns run cold RANGE 0, cold RANGE 1, slow RANGE 0,
slow RANGE 1.

| Change | Group | Before | After |
|---|---|---|---|
| tail units 20u by 1u, buffer units at L = 0.26u | tail | 0.335, 0.383, 0.085, 0.138 | 0.115, 0.133, 0.040, 0.052 |
| | buffer | 0.607, 0.565, 0.450, 0.493 | 0.228, 0.239, 0.167, 0.175 |
| and six switching and six coupling units a side | switching pair | 0.220, 0.288, 0.246, 0.314 | 0.122, 0.175, 0.153, 0.201 |
| | coupling pair | 0.163, 0.194, 0.213, 0.258 | 0.115, 0.139, 0.142, 0.176 |
| coupling units of 84u (7:1), RANGE 1 only | switching, coupling | 0.288, 0.314; 0.194, 0.258 | 0.275, 0.310; 0.221, 0.303 |
| coupling units of 42u (3.5:1), RANGE 1 only | switching, coupling | 0.288, 0.314; 0.194, 0.258 | 0.295, 0.305; 0.195, 0.242 |

The coupling ratio is no lever. With all three changes the budget read 0.338, 0.406, 0.290 and
0.358 degree, so RANGE 1 still misses 0.35 degree, and the largest terms left at cold, RANGE 1 are
the buffer (0.235), the tail (0.206), the switching pair (0.175), the coupling pair (0.139) and the
VTUNE varactor (0.127). The tail units were taken. The buffers were not (above), and neither were the
six-unit pairs, since they change every pair of the drawn ring and cost about 1 % of frequency.

With the larger tail units and the drawn ring's P and N wiring balanced, the phase bench's eight
fixed-seed samples in both ranges at every corner gave at most 1.846 degrees, at cold in RANGE 1,
and at most 1.69, 1.42, 1.36 and 1.33 degrees in the other cold, slow, typical and fast cases
(`signoff sim signoff/octavco.toml phase --corner C --samples 8 --at range_bit=0,1` on commit
145dd48, extracted ring). Before the wiring was balanced the same cold, RANGE 1 samples reached
2.151 degrees.

The budget was then run again on the final circuits (`make phase-budget BUDGET_FLAGS="--tail-units 7 5
--jobs 7"` on commit c9eeb74, schematic, 50 ns records):

| Group | cold, RANGE 0 | cold, RANGE 1 | slow, RANGE 0 | slow, RANGE 1 |
|---|---|---|---|---|
| switching pair | 0.051 | 0.084 | 0.080 | 0.121 |
| coupling pair | 0.164 | 0.193 | 0.177 | 0.234 |
| tail | 0.321 | 0.415 | 0.118 | 0.204 |
| VTUNE varactor | 0.095 | 0.115 | 0.089 | 0.134 |
| VCOMP varactor | 0.017 | 0.021 | 0.018 | 0.027 |
| bank switch | 0.022 | 0.017 | 0.019 | 0.020 |
| MIM | 0.089 | 0.019 | 0.088 | 0.026 |
| buffer | 0.431 | 0.456 | 0.385 | 0.415 |
| total | 0.580 | 0.662 | 0.465 | 0.551 |
| nominal worst step error | 0.009 | 0.034 | 0.008 | 0.066 |
| frequency, GHz | 0.9689 | 1.0917 | 0.9536 | 1.0688 |

It misses the architecture's 0.35 degree in all four cases, and the row stays in signoff/pending
as phase_budget:sigma. The buffers are the first-cut ones (0.43 and 0.46 at cold), as above. The
tail term is near three times the 0.115 and 0.133 of the trial with the same units. That trial ran
at 0.887 and 0.970 GHz; the final schematic runs at 0.969 and 1.092 GHz, since its fixed
capacitance was lowered for the wiring that extraction adds, so the budget is read higher on the
varactor's C-V curve than the extracted ring, where the phase bench runs at 0.94 and 1.04 GHz. Which
of the two moves the tail term was not run apart. A budget on the extracted ring needs the offsets
written into the merged netlist, and is not built. The phase_spacing row on the extracted ring
(1.846 degrees worst of 64 samples) stands as measured.

## Phase error budget on the NQS tank

The budget was built again on the NQS tank at slow and cold in both ranges, VTUNE 0.6 V, BAND 1,
with the tail units that each range uses (`python3 -m octavco.budget --tail-units 7 5 --jobs 4`,
schematic). No run of the budget draws statistical mismatch, so octavco/budget.py now writes each
varactor's 20 units as one instance with m=20, as the sign-off netlist does for its runs without
mismatch. An offset unit differs from the others in its gate net or its size, so it stays an
instance of its own and the rest of its varactor becomes one instance with m=19. A whole budget
then takes 33 core-minutes, 8.6 minutes on four cores. At cold, RANGE 1, the nominal run and the
VTUNE varactor's geometry run with every unit as an instance of its own gave the same frequency
within 10 kHz, the same steps within 0.001 degree and the same 0.628 degree for the group's
geometry, at 3.4 times the CPU time a run (schematic, the budget's decks without the folding).

Step sigma in degrees, schematic, first-cut buffers, on the ring of commit 8940510 and on the ring
of commit 5f9802e, whose bank changed (`python3 -m octavco.budget --tail-units 7 5`, and
`--circuits` with a copy of the present circuits and the first-cut buffer for the second):

| Group | cold, RANGE 0 | cold, RANGE 1 | slow, RANGE 0 | slow, RANGE 1 |
|---|---|---|---|---|
| switching pair | 0.135, 0.138 | 0.196, 0.196 | 0.178, 0.180 | 0.175, 0.175 |
| coupling pair | 0.168, 0.169 | 0.243, 0.243 | 0.229, 0.231 | 0.299, 0.299 |
| tail | 0.228, 0.225 | 0.354, 0.354 | 0.081, 0.079 | 0.157, 0.157 |
| VTUNE varactor | 0.405, 0.404 | 0.643, 0.643 | 0.475, 0.479 | 0.695, 0.695 |
| VCOMP varactor | 0.004, 0.004 | 0.007, 0.007 | 0.005, 0.005 | 0.007, 0.007 |
| bank switch | 0.021, 0.021 | 0.016, 0.016 | 0.014, 0.014 | 0.019, 0.020 |
| MIM | 0.113, 0.114 | 0.045, 0.045 | 0.136, 0.138 | 0.052, 0.052 |
| buffer | 0.596, 0.602 | 0.561, 0.561 | 0.458, 0.460 | 0.495, 0.495 |
| total | 0.795, 0.798 | 0.976, 0.976 | 0.739, 0.743 | 0.936, 0.936 |
| nominal worst step error | 0.043, 0.041 | 0.085, 0.087 | 0.011, 0.014 | 0.101, 0.103 |
| frequency, GHz | 0.9379, 0.9350 | 1.1018, 1.1018 | 0.9284, 0.9257 | 1.0907, 1.0907 |

The VTUNE varactor is now the largest group, and nearly all of it is the length offset. Its
threshold run gives 0.02 to 0.05 degree and its geometry run 0.40 to 0.70. The kit draws 2 nm of
length a unit at any size, which is 0.83 % of a 0.24u unit, and at VTUNE 0.6 V the varactor sits on
the steep part of its step (KVCO 290 to 480 MHz/V at cold in the results). The quasi-static tank's
budget gave this group 0.09 to 0.13 degree. Neither the buffers nor the tails reach this term.
With no buffer and no tail term at all, cold RANGE 1 would still read 0.72 degree, and the switching
and coupling pairs alone give 0.31 there, so the architecture's 0.35 degree can't be met by the
buffers and tails on this tank. The budget agrees with the phase bench. A sigma of 0.98 degree puts
the worst of 64 steps near 2.5 degrees, and the extracted ring read 2.775.

A trial with each VTUNE varactor as 40 units of 40u (the same area, twice the instances) took the
group to 0.282, 0.461, 0.322 and 0.492 degree (cold RANGE 0, cold RANGE 1, slow RANGE 0, slow
RANGE 1, schematic, `--groups vtune`), the 1/sqrt(2) that the per-instance offset predicts. It was
not taken, since the varactors are drawn in vco_ring and their unit count is traded against CPU time
and Q.

The per-run figures show where the buffer's share comes from. At cold, RANGE 0, one NMOS unit's
threshold offset moved a step by 0.172 degree and one PMOS unit's by 0.151 degree, against 0.043
and 0.062 for their geometry. At slow the PMOS geometry run reached 0.10 to 0.11 degree a unit, most
of it the 2 nm length offset on 0.13u. The coupling divider matters little. A 900 fF coupling MIM
in place of 600 fF on the largest trial changed the buffer's share by 1 to 2 %. So the units grew in
area at the same W/L, and the coupling MIM went down to 400 fF to take back some of the load.

Each trial below is a copy of the circuits under build/trials with one buffer change, run with
`python3 -m octavco.budget --circuits build/trials/NAME --tail-units 7 5 --groups buffer`
(schematic, ring of commit 8940510 unless marked). The frequency change is that of the budget's
nominal run at cold against the first-cut buffers on the same ring.

| Trial | NMOS units | PMOS units | coupling MIM | buffer, cold R0, cold R1, slow R0, slow R1 | frequency change, cold R0, R1 |
|---|---|---|---|---|---|
| first cut | 3 of 5u/0.13u | 3 of 8u/0.13u | 600 fF | 0.596, 0.561, 0.458, 0.495 | |
| twice the area | 3 of 7u/0.18u | 3 of 11.2u/0.18u | 600 fF | 0.374, 0.395, 0.250, 0.272 | -0.53 %, -0.78 % |
| the same in six units a side | 6 of 3.5u/0.18u | 6 of 5.6u/0.18u | 600 fF | 0.373, 0.387, 0.237, 0.254 | -0.63 %, -0.90 % |
| the same with 400 fF, ring of 5f9802e (taken) | 6 of 3.5u/0.18u | 6 of 5.6u/0.18u | 400 fF | 0.386, 0.399, 0.241, 0.260 | -0.51 %, -0.74 % |
| three times the area | 3 of 8.5u/0.22u | 3 of 13.6u/0.22u | 600 fF | 0.285, 0.304, 0.196, 0.211 | -0.94 %, -1.34 % |
| the same in six units a side | 6 of 4.25u/0.22u | 6 of 6.8u/0.22u | 600 fF | 0.285, 0.297, 0.179, 0.190 | -1.04 %, -1.47 % |
| the same with 400 fF | 6 of 4.25u/0.22u | 6 of 6.8u/0.22u | 400 fF | 0.293, 0.309, 0.183, 0.195 | -0.85 %, -1.21 % |
| larger PMOS | 3 of 7u/0.18u | 3 of 16u/0.26u | 600 fF | 0.346, 0.365, 0.210, 0.229 | -0.97 %, -1.34 % |
| larger PMOS and NMOS | 3 of 8.5u/0.22u | 3 of 16u/0.26u | 600 fF | 0.273, 0.289, 0.180, 0.194 | -1.16 %, -1.62 % |
| four times the area | 3 of 10u/0.26u | 3 of 16u/0.26u | 600 fF | 0.233, 0.247, 0.168, 0.180 | -1.32 %, -1.86 % |
| the same with 900 fF | 3 of 10u/0.26u | 3 of 16u/0.26u | 900 fF | 0.230, 0.242, 0.165, 0.177 | -1.52 %, -2.14 % |

Trials that were not taken:

- Four times the area, with 600 or 900 fF, costs 1.3 to 2.1 % of frequency, more than the low range's top has to spare.
- Three times the area in six units with 400 fF gave 0.29 to 0.31 degree at cold but lowered the frequency at VTUNE 0.1 V, RANGE 0, BAND 1, slow by 0.75 %, from 1.0780 to 1.0699 GHz (phase bench deck at VTUNE 0.1 V, schematic, ring of 5f9802e). Commit 5f9802e left that corner 0.9 % above 1.07 GHz on the extracted ring, so this buffer would leave about 0.15 %.
- A larger PMOS alone left the NMOS threshold term at 0.27 to 0.29 degree at cold, for the load of three times the area.
- Larger PMOS and NMOS units matched three times the area in six units for more load.
- Three units a side against six gave the same threshold terms, and the PMOS length offset 1.4 times larger, for the same gate area.

The buffers taken are six units a side of 3.5u/0.18u (NMOS) and 5.6u/0.18u (PMOS), 1.9 times the
first cut's gate area at the same W/L, behind a 400 fF coupling MIM. At VTUNE 0.1 V, RANGE 0,
BAND 1, slow, they lower the frequency by 0.45 %, from 1.0780 to 1.0732 GHz (phase bench deck,
schematic, ring of 5f9802e). The tuning bench at slow on the extracted ring, below, leaves that
corner 0.46 % above 1.07 GHz with them.

The divider falls below the architecture's 0.9, and the outputs still switch rail to rail where the
swing is smallest. Phase bench deck, schematic, ring of 5f9802e, tank node A+ and buffer 1:

| Point | Buffers | tank amplitude, mV | gate amplitude, mV | divider | output low, high, V |
|---|---|---|---|---|---|
| cold, RANGE 0, BAND 1, VTUNE 0.6 V | first cut | 223.2 | 202.9 | 0.909 | 0.001, 1.076 |
| | taken | 216.5 | 164.4 | 0.760 | 0.000, 1.076 |
| cold, RANGE 0, BAND 0, VTUNE 1.1 V, VCOMP 1.2 V | first cut | 189.8 | 173.5 | 0.914 | 0.006, 1.068 |
| | taken | 185.6 | 141.0 | 0.760 | 0.004, 1.070 |
| slow, RANGE 0, BAND 0, VTUNE 1.1 V, VCOMP 1.2 V | first cut | 173.6 | 153.8 | 0.886 | 0.012, 1.062 |
| | taken | 170.5 | 123.1 | 0.722 | 0.019, 1.038 |

The tails were tried in copies of the ring and the bias with every unit and the bias diode scaled
together, so the mirror ratio stays 1:2.5 (`--groups tail`, schematic, ring of 8940510). Start-up
is the startup bench deck at slow on the schematic, with the varactor units folded.

| Tail unit, bias diode | tail, cold R0, cold R1, slow R0, slow R1 | enable to rail-to-rail outputs, slow |
|---|---|---|
| 20u/1u ng=4, 8u/1u ng=2 (drawn) | 0.228, 0.354, 0.081, 0.157 | 83.0 ns |
| 28u/1.4u ng=4, 11.2u/1.4u ng=2 | 0.170, 0.267, 0.059, 0.115 | 155.8 ns |
| 40u/2u ng=8, 16u/2u ng=4 | 0.121, 0.191, 0.042, 0.082 | not 20 rail-to-rail cycles within the 260 ns record |

The tail units of 40u by 2u failed start-up. The 100 uA reference then has to slew four times the
tail gate capacitance at enable, which is the likely cause, though it was not run apart. The units
of 28u by 1.4u meet the startup row's 200 ns but not the architecture's 120 ns, so the tails are
left as drawn. Either size needs a faster way to charge NTAIL at enable before it can be taken.

Step sigma in degrees with the buffers taken (`python3 -m octavco.budget --tail-units 7 5`,
schematic, ring of 5f9802e):

| Group | cold, RANGE 0 | cold, RANGE 1 | slow, RANGE 0 | slow, RANGE 1 |
|---|---|---|---|---|
| switching pair | 0.151 | 0.191 | 0.188 | 0.174 |
| coupling pair | 0.174 | 0.253 | 0.239 | 0.306 |
| tail | 0.185 | 0.316 | 0.070 | 0.138 |
| VTUNE varactor | 0.402 | 0.630 | 0.481 | 0.690 |
| VCOMP varactor | 0.004 | 0.006 | 0.005 | 0.007 |
| bank switch | 0.014 | 0.016 | 0.009 | 0.020 |
| MIM | 0.112 | 0.045 | 0.139 | 0.052 |
| buffer | 0.386 | 0.399 | 0.241 | 0.260 |
| total | 0.641 | 0.871 | 0.638 | 0.830 |
| nominal worst step error | 0.013 | 0.098 | 0.016 | 0.109 |
| frequency, GHz | 0.9302 | 1.0937 | 0.9218 | 1.0846 |

It misses the architecture's 0.35 degree in all four cases, and phase_budget:sigma stays open.
Against the first-cut buffers on the same ring the totals fell from 0.798, 0.976, 0.743 and 0.936
degree. The buffer is now below the VTUNE varactor in every case and near the coupling pair and the
tail. The tail term at cold fell from 0.225 and 0.354 to 0.185 and 0.316 with no change to the tails.
Its cause was not run apart. With the larger buffers the tanks run 0.5 % lower in frequency and
about 3 % lower in swing.

The buffers were run on the sign-off benches with the extracted ring (`signoff sim
signoff/octavco.toml BENCH --corner C`), each bench at its worst
corner:

| Bench and corner | first-cut buffers | buffers taken | limit |
|---|---|---|---|
| reverse, fast | 4 codes end forward | 4 codes end forward | 4 |
| startup, slow, enable to rail-to-rail outputs | 97.2 ns | 102.4 ns | at most 200 ns |
| startup, slow, least tank swing | 382.9 mV | 376.5 mV | at least 300 mV |
| buffer_loop, fast, phase margin | 111.4 degrees | 121.8 degrees | at least 45 degrees |
| buffer_loop, cold, phase margin | 87.0 degrees | 101.8 degrees | at least 45 degrees |
| phase, cold, RANGE 1, 8 samples, worst step error | 2.668 degrees | 2.209 degrees | at most 2 degrees |
| the same, samples above 2 degrees | 4 of 8 | 3 of 8 | |
| the same, steps above 2 degrees | 6 of 64 | 3 of 64 | |
| the same, RMS step error of the 64 steps | 1.187 degrees | 1.040 degrees | |
| the same, frequency, GHz | 1.1464 to 1.1504 | 1.1383 to 1.1422 | |

The phase row is `signoff sim signoff/octavco.toml phase --corner cold --samples 8 --at
range_bit=1`, with the same seeds in both columns. The first-cut column ran from a copy of the
project with the first-cut buffer, on the same extraction. The RMS step error holds the extracted
ring's own asymmetry as well as the mismatch, so it reads above the schematic budget. The phase row
still misses 2 degrees at cold, RANGE 1, as the budget predicts.

The tuning bench at slow with these buffers (`signoff sim signoff/octavco.toml tuning --corner
slow`, extracted ring) reads a low range top of 1.0749 GHz, 0.46 % above 1.07 GHz, and the other
corners of the tuning bench were not run with them. The reverse bench at tt was not run either.

## No start-up with aluminium's coefficient at slow

With the inductor's series resistance rising by +0.39 %/K from 27 C (ss, 1.08 V, 85 C, wcs), the
first cut did not start in the lowest band (`make crossings`, schematic of commit 23977c8). Q falls
from 10 to about 8.2, and the first cut's loop gain there was below 1.33. The revised tank starts
with its tail 25 % short, which is a loop gain of at least 1.33, so the loss of 18 % of parallel
resistance leaves it above one.

## Phase budget out of reach within the sign-off's time

The architecture's 0.35 degree of step sigma was not reached on the NQS tank. The budget reads
0.871 degree at cold, RANGE 1 (Phase error budget on the NQS tank). Three attempts are recorded
there: the buffers at 1.9 times the gate area in six units a side, taken, which took their term
from 0.56 to 0.40; tails of larger area, which took their term at cold, RANGE 1 from 0.354 to 0.267
but slowed start-up to 155.8 ns; and each VTUNE varactor as 40 units of 40u, which took that term
from 0.643 to 0.461 at cold, RANGE 1, the 1/sqrt(2) of a per-instance offset.

Every term left is a per-instance offset of the kit, so it falls as the square root of the number
of instances or of the area. From 0.871 to 0.35 is a factor of 2.5, which needs about 6.2 times the
instances or area in every group at once. The switching and coupling pairs alone give 0.31, and
taking more area there adds capacitance that the top code can't spare. The VTUNE varactors would
need about 124 units each, 992 NQS instances in the ring against 160 now. A phase sample's CPU
grows with the NQS instances: 160 VTUNE and 160 VCOMP instances took 109.6 s and 160 VTUNE
instances alone 67.7 s (Sign-off over its 30 minutes), about 0.26 s an instance. At 992 instances a
sample would take about 300 s, and the 64 samples of phase_spacing about 320 core-minutes, more than
the 210 core-minutes that 30 minutes on eight cores hold for the whole sign-off. So the budget's
0.35 degree and the sign-off's 30 minutes can't both be met with the kit's per-instance length
offset, and phase_budget:sigma stays in signoff/pending with its best figure.

That conclusion priced only more varactor instances, and it was withdrawn. The varactor shows more
than 90 % of its largest capacitance at VTUNE 0.6 V, the bank puts the high range about 0.08 in K
above where it is needed, and the quasi-static devices can be split into more instances for little
CPU, so the budget is built again with each of those levers priced (Phase budget with every lever
priced).

## Sign-off over its 30 minutes

The whole `.ci/run` of commit f9ea69c took 49 minutes on eight cores and 313 core-minutes of user
time, against the 187 core-minutes of the first cut and the 30 minutes that CI aims at. The
extracted ring runs at about 1.3 times the schematic's CPU, the stress bench now runs four codes,
the tuning bench adds eight KVCO points a corner, and signoff/vco_ring.toml adds its checks and six
ring runs. The phase bench (64 runs), the tuning bench (four corners of three processes each) and
the pushing bench (16 runs) hold most of the time, so their records are where CI can be shortened.
On a two-core machine the same run would take about two and a half hours, over CI's 120 minutes.

The records were then cut to what their figures need, and the tolerance loosened where trials
showed that the figures hold. Each trial below ran the extracted ring outside CI, as ngspice on a
deck that signoff wrote or as `signoff sim`, with its CPU from GNU time.

| Change | Trial | CPU before, after | Figure before, after |
|---|---|---|---|
| reltol 1e-4 to 3e-4 | phase, tt, RANGE 0, sample 1 | 57.6 s, 32.3 s | 0.851, 0.855 degree |
| reltol 1e-4 to 3e-4 | tuning point 11 at VTUNE 0.1 V, fast | 82.5 s, 52.2 s | 1.23924, 1.23843 GHz |
| reltol 1e-4 to 3e-4 | tuning point 01 at VTUNE 0.1 V, cold | 58.8 s, 31.8 s | 1.10121, 1.10039 GHz |
| reltol 1e-4 to 3e-4 | pushing, cold, the four codes | 523 s, 414 s | 20.87, 18.88 MHz/V in RANGE 0, BAND 0 |
| reltol 1e-3 with a 20 ps step | phase, tt, RANGE 0, sample 1 | 57.6 s, 27.8 s | 0.851, 0.905 degree |
| phase record from 25 to 50 ns, not 37 to 65 ns | same phase run, read both ways | | 0.851, 0.854 degree (cold, RANGE 1: 1.846, 1.865) |
| tuning points 36 ns, ten periods from 20 ns, not 48 ns and twenty | slow, cold and fast points, read both ways | | within 0.2 MHz |

reltol 3e-4 moves a frequency by at most 0.07 % and a step error by at most 0.005 degree, so the
tuning, phase and every other bench take it. Pushing does not: it is the difference of two
frequencies about 1 MHz apart, and at 3e-4 it read 10 % low, so benches/pushing.sp keeps reltol
1e-4 in a line of its own. A 1e-3 tolerance, or a 20 ps step, moved the step error by 0.05 degree
and the frequency by 0.4 %, and was not taken. The tuning bench now chooses VCOMP from the four
range ends alone (each range's BAND 0 code at VTUNE 1.1 V and BAND 1 code at 0.1 V), whose margins
bind, and runs the other four VTUNE ends and the KVCO points only at the VCOMP it chose: 24 points
of 36 ns a corner, not 32 of 48 ns. It stops if a range end turns out to lie at another point,
since the choice read those four. The pushing bench steps the supply at 25 ns, not 37 ns, and
reads all three runs from 31 to 58 ns, 6 to 33 ns after the step as before; a trial that read the
static runs over an earlier window than the step run moved ripple pushing by 2 MHz/V at tt, since
the frequency still drifts by about 0.1 MHz over those windows, so the three windows stay equal.

With these changes the whole `.ci/run` of commit bb4c153 on a clean clone took 21.7 minutes on
eight cores and 144 core-minutes of user time (GNU time). The octaphase bench (four codes of
150 ns in one run) and the reverse bench come last in signoff's order of rows, so their runs at
fast set the end of the spec check.

The whole `.ci/run` of commit 88b45c4, the first on the NQS tank, took 81.7 minutes on eight cores
and 547 core-minutes. Each rfmode=1 varactor instance adds the NQS model's nodes, and the ring
holds 320 of them, so each transient nanosecond costs about three times what it did, with KLU in
every transient deck. The record cuts that came with the NQS tank (24 ns tuning points, a step at
18 ns in the pushing bench) were too short in two benches: the pushing and phase records held 17
periods where the measurement needs 21 at the lowest frequency, and they are now 52 and 48 ns.

The sign-off netlist now folds the varactor units in the same way. `make layout` writes
build/extracted/vco_ring_parallel.spice beside the merged extraction, with each run of identical,
consecutively numbered NQS units on one gate net written as its first unit with m=20, and every
bench of signoff/octavco.toml simulates it. Without mismatch this is the same circuit. The pushing
bench at cold (`signoff sim signoff/octavco.toml pushing --corner cold`, extracted, commit 8940510)
read exactly the figures of the sign-off run of 88b45c4, 10.984 MHz/V of pushing and 17.417 MHz/V of
ripple pushing, in 9.0 core-minutes against 28.3.

With mismatch it is not. The kit's MOS cell scales the threshold and mobility offsets with
1/sqrt(m W L), but draws the length and width offsets (2 nm and 4 nm) once an instance, whatever
its m. A folded varactor then has about 4.5 times the length error of its 20 units, which at 0.24u
is 0.8 % of its capacitance. The phase bench on the folded netlist read step errors of 2.52 to 6.59
degrees over the 16 samples at tt, against 0.638 to 2.099 with one instance a unit. The phase
bench, the only one with mismatch samples, is therefore a command bench (octavco/unit_bench.py) that
writes each folded instance out again as its 20 units, with their own names, and runs
benches/phase.sp on that. At tt its 16 samples read the same step error to the last digit as the
deck bench on the merged extraction (0.638 to 2.099 degrees, commit 8940510).

With the folded netlist the whole `.ci/run` of commit 31cef53 on a clean clone took 54.4 minutes on
eight cores and 374.5 core-minutes of user time (GNU time), against 81.7 minutes and 547
core-minutes before. Signoff gave 36.7 minutes to the spec check of signoff/octavco.toml and 13.4
minutes to its four faults, of which gate_resistor and gate_resistor_fm each run the layout and the
model bench at four corners. The phase bench's 64 samples with one instance a unit now hold about a
third of the CPU, so the 30 minutes need either shorter phase records or fewer instances with
mismatch. A phase record that ends at 41 ns, with the step errors read over 10 periods in place of
20, moved the 16 samples at tt by at most 0.003 degree (records of commit 8940510 read both ways),
but it was not tried at cold and was not taken. The item stands in signoff/pending.

Two cuts of the phase bench were then tried on one sample each, run alone with GNU time (extracted
ring, one instance a unit, tt, RANGE 1, seed 1, 48 ns):

| Trial | CPU | Step error | Frequency |
|---|---|---|---|
| as signed off | 109.6 s | 1.703 degree | 1.112464 GHz |
| 20 ps maximum step, not 10 ps | 103.7 s | 1.703 degree | 1.110061 GHz |
| VCOMP varactors folded, m=20 | 67.7 s | 0.971 degree | 1.112800 GHz |
| both | 66.4 s | 0.971 degree | 1.110373 GHz |

The 20 ps step saved 5 % and was not taken. Folding the VCOMP varactors saves 38 %, since their 160
instances go. It also changes every later draw, since the kit draws its offsets in the order of the
instances. The VCOMP group gave 0.007 degree of step sigma in the phase budget, and one draw for a
varactor's 20 units should raise that at most sqrt(20) times, to 0.03 degree, so the sign-off run of
commit 359e59c took the fold. It read 3.360 degrees at worst and 17 of 64 samples above 2, all in
RANGE 1, where the run of commit 31cef53 had 3 of 64. Sample 5 at tt, RANGE 1 read 2.805 degrees
in that run and 2.548 when its eight folded VCOMP instances were given mm_ok=0, the kit's switch
that takes an instance's offsets away, with the frequency only 22 kHz apart, which suggests that
the other draws stayed the same; the draws themselves were not printed (the sample's deck run
alone, extracted ring). The folded VCOMP varactors moved that sample
by 0.26 degree, far more than the budget's 0.03, so the fold over-states the phase error and was
taken out again: every varactor unit is an instance of its own in the phase bench, as before.

With the 40 ns record and every unit apart, the whole `.ci/run` of commit c01be8d on a clean clone
took 59.5 minutes on eight cores and 410.5 core-minutes (GNU time), 41.6 minutes of them in the spec
check and 13.2 in the faults. phase_spacing read 2.212 degrees at cold, RANGE 1, with 3 of 64
samples above 2, and every other row read as in the run of commit 31cef53. The run of commit
359e59c, with the fold, took 53.0 minutes and 358 core-minutes. Whole runs of the same benches
differ by about 10 % on this machine (54.4 and 59.8 minutes for commits 31cef53 and 09260bc), so the
record cut is not seen apart from that spread.

Four samples at cold, RANGE 1 (seeds 1 to 4, VCOMP folded) were then run to 60 ns and read over
several windows, to see how long the steps take to settle after the kick (step error in degrees):

| Window | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| 14 to 24 ns, 8 periods | 1.277 | 2.606 | 1.916 | 1.636 |
| 30 to 40 ns, 8 periods | 1.095 | 2.568 | 1.879 | 1.609 |
| 22 to 41 ns, last 10 periods | 1.095 | 2.566 | 1.878 | 1.609 |
| 22 to 48 ns, 20 periods, as signed off | 1.093 | 2.566 | 1.876 | 1.608 |
| 40 to 60 ns, 20 periods | 1.084 | 2.567 | 1.866 | 1.606 |

By 40 ns the steps lie within 0.003 degree of the signed-off 48 ns record, and within 0.013 degree
of the 40 to 60 ns window. benches/phase.sp now runs to 40 ns and records from 26 ns, and the
bench reads the last ten periods, eleven or more at the lowest phase-bench frequency of 0.93 GHz.
With both cuts, `signoff sim signoff/octavco.toml phase --corner cold` ran its 16 samples in 1432
core-seconds and 3.9 minutes on eight cores (89 s a sample with eight running).

The model bench's tank deck walks its operating points back down after each C-V table, 30 of its 60
operating points. A trial that ran the tables beside VTUNE down and up in turn, so that each began
where the last ended and only one walk down was left, read the same figures at tt to the last digit
but took 535 core-seconds against 456 (`signoff sim signoff/octavco.toml model --corner tt`,
extracted ring), since more of its points needed gmin stepping. It was not taken.

## Model against the transistors

The model bench (octavco/model_bench.py) reads each model point's tank from the extracted ring. It
holds every tank at a DC differential level through 1 H feeds, which are open at 1 GHz, and takes
.op and .ac at each level. Because the tank's DC level never crosses a MIM, each varactor gate and
each buffer input gets a feed of its own that carries its MIM's share of the level (0.78 for the
VTUNE varactors, 0.50 for the VCOMP varactors and 0.83 for the buffers at tt). Every figure below
is the model against the bench's own 36 ns transient at VTUNE 0.6 V, RANGE 0, BAND 0
(`signoff sim signoff/octavco.toml model --corner C`, extracted ring).

| Attempt | tt | cold | KVCO at tt, model against tuning bench |
|---|---|---|---|
| levels on the tank nodes only | -1.48 % | | 66 against 146 MHz/V |
| and the varactor gates fed their share | -1.16 % | | 105 against 146 MHz/V |
| and the coupling phase from 32 points a cycle, not 8 | -1.27 % | | 105 against 146 MHz/V |
| and the buffer inputs held off their high-gain point | -1.10 % | -1.69 % | 106 against 146 MHz/V |
| all four tanks held through one cycle in the forward order | -0.02 % | -0.59 % | 106 against 146 MHz/V |

The first four attempts held all four tanks at the same level. The coupling devices' gates, which
are wide and load the tank as much as a bank capacitor, then sit where the neighbouring tank would
be if it were in phase. In the ring that tank is 45 degrees away. The last attempt holds the four
tanks at A cos(theta - k pi/4) for 32 angles of one cycle and reads tank A's capacitance at each,
weighted by sin^2 of tank A's own phase. At tt, RANGE 0, BAND 0 the capacitance fell from 3.526 to
3.451 pF, and the model moved from 1.10 % low to 0.02 % low. The same cycle gives the core
currents for the coupling phase, so the DC sweep of driven tanks was dropped. In the sign-off run
of commit 6571afd on a clean clone the worst error is 0.59, 0.66, 0.59 and 0.60 % at tt, slow,
cold and fast (extracted ring). The model now runs up to 0.66 % high in the top code and up to
0.59 % low in the lowest, so what is left is not one sign. KVCO still comes from the C-V tables
at equal levels and reads about 30 % low.

That run took 32.7 minutes, over the 30 that CI aims at, and the held cycles were most of the
model bench's time. Every other angle of its records, read again through the bench's code, moves
the frequency by at most 0.03 % and the phase noise by at most 0.06 dB (slow, RANGE 1, BAND 1:
-118.046 against -118.045 dBc/Hz). The cycle now holds 16 angles. In the sign-off run of commit
75c9e35, at 16 angles, the worst error is 0.671 % (slow, RANGE 1, BAND 1) and the worst phase noise
-118.05 dBc/Hz (same point). That run took 35.4 minutes, still over 30. The run of commit 4ae12d3,
with the model bench held to four ngspice processes at a time, gave the same figures in 33.4
minutes.

Some operating points far beyond the swing failed to converge: cold, RANGE,BAND 11 at a tank level
of 0.9 V, and one step straight from the top of a table back to 0 V. The tables therefore stop at
1.2 times the swing that the tail can drive into the loss at 1.3 GHz, and walk back down in steps.

## Phase noise estimate

The estimate is Leeson's form. The noise factor F comes from .noise of tank A at each of the 32
held angles. Each angle's port noise is turned into a current by the port's admittance there and
weighted by sin^2 of the tank's phase, which is how a current impulse moves the phase of a sine.
This reads 0.3 to 0.5 dB below the quiescent figure, which had every device at its balanced point.

The Leeson corner fc was first the 1/f corner of the switching and coupling devices themselves,
6 to 10 MHz for these L = 0.13 um devices. That treats all of their flicker noise as phase noise
and gave -109.6 dBc/Hz at slow in the sign-off run of commit 88202e1. A device's flicker noise only
becomes phase noise through the DC part of its effective impulse sensitivity, as in "A General
Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), section on the upconversion of
1/f noise. The bench now reads each switching and coupling unit's channel noise at the port at each
angle, with the unit's own flicker-to-channel ratio, and sums the square of the mean of
sin(theta - pi/4) times its flicker current over the cycle. The ratio of that sum to the white
noise gives fc. It is 69 to 220 kHz, set mostly by the coupling phase of about -10 degrees, which
moves each switching unit's conduction window off the tank's peak. The kit's lv flicker noise
falls exactly as 1/f (EFO = 1 in its PSP cards, and the ratio at 1 GHz times 1000 equals the ratio
at 1 MHz to four digits in one trial), so a single .noise at 1 GHz serves for both.

Two more terms are added in power. The FM noise of the eight VTUNE gate resistors moves an eighth
of KVCO each (the first bench used half of KVCO for two gates, four times too much). The in-phase
part of the flicker current moves the swing, and the C-V table's slope turns that into frequency.
Read again from the records of the sign-off run of commit 6571afd, the first is -129.9 dBc/Hz at
worst (cold, RANGE 1, BAND 1, where KVCO is 331 MHz/V) and the second -143.5 dBc/Hz. The noise of
the tail bias at baseband was left out here with a hand estimate of about -150 dBc/Hz, which was
wrong by more than 30 dB, and is now a part of its own (Tail bias noise at 1 MHz). The tail units'
share of the commutated noise is about 10 % of the switching units' from their area, a few
hundredths of a decibel.

In the sign-off run of commit 6571afd the estimate reads -118.76, -118.05, -119.79 and -120.36
dBc/Hz at tt, slow, cold and fast, worst in RANGE 1, BAND 1, against the specification's -118. The margin at slow
is 0.05 dB, which is far below the estimate's own uncertainty. Of the device noise at the tank, 60
to 67 % is the induced gate noise of the VTUNE varactors (PSP's igig), because a 2 um channel
near threshold is a poor capacitor at 1 GHz. The quasi-static model that every bench runs counts
that noise but not the loss that goes with it (next section). With the VTUNE units at L = 0.5 um
and the same area, the tank's noise voltage fell by 3.1 dB in the lowest code and 3.8 dB in the top
one (one .noise at tt, RANGE,BAND 00 and 11, outside CI).

## Tank planned on quasi-static varactors

The first tank was sized on the kit's MOS models as they run by default, which is quasi-static.
Its VTUNE unit (42u/2u, four fingers) then has a Q near 14000 at 1 GHz. With rfmode=1, which gives
the PSP model its non-quasi-static charge, the same unit reads a Q of 1.5 to 3.3 and its capacitance
at VTUNE 0.6 V falls from 972 to 546 fF (`make varactor-q`, tt). The channel transit time at 2 um
is about 2 ns, twice the period. A 60 ns transient of that extracted ring at tt, RANGE 0, BAND 0,
VTUNE 0.6 V, with rfmode=1 added to its 40 varactor instances, did not oscillate (run by hand on the
extracted netlist of commit 88202e1). Every row had been met on a varactor that does not exist.

The fix is a varactor built from short-channel units that every bench simulates with rfmode=1, in
the schematic and in the merged extraction (Varactors of short units, below). The varactor_q bench
now runs the ring's own unit at every corner, the project row varactor_q asks for a Q of at least
20, and the planted fault varactor_length puts the 2 um length back in the schematic and in the
drawn unit.

## Varactors of short units

The kit's RF card adds a gate resistance once an instance, and bulk and well resistances that do
not fall as fingers are added, so a wide instance reads a far lower Q than the same fingers split
into small instances. Each varactor is therefore 20 separate instances of one unit, an lv PMOS of
80u by 0.24u in 16 fingers of 5 um, with rfmode=1. The schematic, the Q bench and the merged
extraction all hold exactly that unit, and layout/merge_fingers.py carries rfmode from the
schematic's unit into the merged netlist.

| Unit at 1 GHz, rfmode=1 | Netlist | Least Q over VTUNE 0.1 to 1.1 V |
|---|---|---|
| 80u/0.22u, 16 fingers | schematic | 22.5 tt, 22.8 slow, 21.9 cold, 21.6 fast |
| 80u/0.22u, 16 fingers | merged extraction | 27.3 fast, 27.6 cold |
| 80u/0.23u, 16 fingers | merged extraction | 24.2 fast, 24.3 cold |
| 80u/0.24u, 16 fingers | merged extraction | 21.5 fast, 21.7 cold |
| 80u/0.24u, 10 fingers | merged extraction | 23.1 fast, 22.9 cold |
| 80u/0.25u, 16 fingers | merged extraction | 19.4 fast, 19.5 cold |
| 80u/0.25u, 10 fingers | merged extraction | 20.8 fast, 20.6 cold |
| 80u/0.25u, 20 fingers | merged extraction | 17.5 fast, 18.1 cold |
| hv PMOS | schematic | 13 to 17 at tt |

These were read with the varactor_q bench's command on the unit named, outside signoff (the
merged rows on the merged netlist with its units edited in place). The extraction's units read a
higher Q than the schematic's, since Magic writes pre_layout=0 and the kit then leaves out its own
estimate of the fringe that the extraction brings. The Q falls about as 1 / L^2, and we take the
longest unit whose Q stays above 20, since a longer unit has the larger C ratio (Low range too
narrow on the extracted NQS tank). Each rfmode=1 instance adds about 42 equations, so the 320 units
of the ring cost 4 to 6 times the old ring's time per nanosecond without KLU. All transient decks
therefore run with `.options klu`, which halves their time (it breaks .noise, which only the model
bench runs, without KLU).

The VTUNE varactor sits behind 21.6 pF of MIM a side, six units of 49u. We first drew eight
(28.8 pF), which cost the top code less of its range, but the ring then held 209546 um2 of MIM,
above the kit's recommended 174800 um2 a chip (DRC rule MIM.gR). With six it holds 171130 um2. The
fixed MIM of the first tank is gone, since the varactor's least capacitance takes its place.

The VTUNE gate resistors are four 105 kohm segments (420 kohm) and the VCOMP ones two (210 kohm).
A gate resistor's noise current, integrated on the gate node's capacitance, moves the varactor
bias. At 1 MHz its FM noise is L = (K v)^2 / (8 f^2) with v = sqrt(4kT/R) / (2 pi f C) for a ring
of four tanks with two gates each. With 105 kohm, 24.6 pF and K = 550 MHz/V it is near -129
dBc/Hz, and each factor of two in R gains 3 dB. The VTUNE well filter follows the gates' time
constant, 257 kohm with 40 pF (10 us), so that supply ripple moves the gate and the well of a
varactor alike. The model bench reads the gate networks from the netlist and adds their FM noise
at every corner (fm_gate).

## Low range too narrow on the extracted NQS tank

On the schematic the NQS tank met all five range rows at tt (tuning bench, 0.890 to 1.270 GHz).
On the extraction the low range came out too narrow at every corner. At fast the lowest code
stopped at 0.927 GHz at VTUNE 1.1 V, and at tt, slow and cold at 0.911 to 0.924 GHz with VCOMP 0.
The extracted gate nets explain most of it. Each VTUNE gate net carries 567 fF, of which 210 fF
goes to the well, 193 fF to the substrate and 100 fF to the other side's gate net, and all of it
sits in parallel with the varactor, so it adds to the least capacitance and takes from the ratio.

We describe each tank by its capacitance a side in the top code at VTUNE 0.1 V (A, which sets
1.22 GHz), the varactor's range at the tank (V, from VTUNE 0.1 to 1.1 V) and the bank. With the
bank at 2Ca and Ca, the low range needs A + V + 3 Ca at 0.90 GHz and A + 2 Ca at 1.07 GHz. The
MIMs move by 10 % either way between the corners, so the bank is 20 % larger at slow than at fast.
The lowest code's bottom is then hardest at fast and the low range's top at slow, and VCOMP has
to trim the difference. A VCOMP varactor behind more coupling trims more but adds to A, which
costs V in turn. Scratch runs of the tuning bench's deck on the merged netlist, with its units
edited in place (tt, fast and slow headers, 24 ns each, GHz):

| Try | Unit | VCOMP MIM | fast, VCOMP 1.2 V: A / V | slow, VCOMP 0: A / V | 2Ca that meets both |
|---|---|---|---|---|---|
| drawn ring | 0.22u, 16 fingers | 1.0 pF | 3.67 / 1.36 pF | 3.50 / 1.33 pF | none, 00 at fast stays above 0.91 GHz |
| 1 | 0.22u, 16 fingers | 0.4 pF | 3.31 / 1.33 pF | | none |
| 2 | 0.25u, 16 fingers | 0.4 pF | 3.40 / 1.71 pF | 3.31 / 1.69 pF | none, 2 % apart; unit Q 19.4 |
| 3 | 0.24u, 10 fingers | 0.4 pF | 3.37 / 1.52 pF | 3.27 / 1.50 pF | none |
| 4 | 0.24u, 16 fingers | 0.4 pF | 3.38 / 1.58 pF | 3.27 / 1.56 pF | none, 8 % apart |

Before these, eight coupling MIMs (28.8 pF) a side gave more V but failed the kit's MIM.gR rule.
The longest unit that keeps the varactor_q row (0.25u reads 19.4 at fast) is 0.24u, whose unit
Q reads 21.5 at fast and 21.7 at cold on the extraction. We draw try 4 with the bank 27 % larger
(2Ca 33.8u, Ca 23.9u), which splits the shortfall between the two rows. The scratch runs put the
lowest code's bottom at about 0.905 GHz at fast and the low range's top at about 1.063 GHz at
slow. The tuning bench on the drawn ring (`signoff sim signoff/octavco.toml tuning --corner C` on
the merged extraction of commit 2299cdf) then read the lowest code's bottom at 0.8847, 0.8693,
0.8697 and 0.8980 GHz at tt, slow, cold and fast, so low_range_bottom is met, and the low range's
top at 1.0731, 1.0588, 1.0642 and 1.0818 GHz, so low_range_top misses by 1.0 % at slow and 0.5 %
at cold and stands in signoff/pending with these figures.
Closing them needs about 10 % more V at the same A, for example from gate nets drawn with half
their capacitance (a VTW track between the gtp and gtn tracks, and shorter M5 lanes), which the
next layout pass has to take on.

## Phase spacing with a second seed

The sign-off draws eight mismatch samples a case. To see how far those eight stand for the
population, the phase bench ran 64 samples of another seed at cold, RANGE 1, where the row is worst
(`signoff sim signoff/octavco.toml phase --corner cold --samples 64 --at range_bit=1 --seed 1001`
on commit f7569d3, extracted ring, taken buffers, 155 core-minutes). The step error of the samples
ran from 0.497 to 3.844 degrees with a median of 1.565, and 14 of the 64 were above 2 degrees. The
sign-off's own eight samples at cold, RANGE 1 with the same buffers read at most 2.209 degrees with
three above 2 (Phase error budget on the NQS tank). On the quasi-static tank the same kind of run
gave 2.914 degrees and 8 of 64 above 2. The worst step is 4.4 times the budget's sigma of 0.87
degree at this point, where the worst of 512 Gaussian steps would lie near 3 sigma, so the
schematic budget reads low against the extracted ring. Which terms the extraction adds was not run
apart.

## Gate nets drawn again

Each VTUNE gate net of the drawn ring carried 584 fF (`make layout` on commit 8940510, extracted
layout, core A), and 103 fF of it went to the other side's gate net, which counts twice for the
tank's differential mode. The varactor rows had their gate tracks at the routing pitch of 0.8 um
between a well track and the other gate's track, running past the MIM column to trunks at the core's
inner edge, and the VTUNE gate nets then went on through Metal5 lanes of about 290 um. In a scratch
extraction of one row, its tracks took about 40 fF a gate net against 28 fF in its four units.

The varactor channels now have a pitch of 1.8 um. The VTUNE gate nets lost their trunks and lanes:
their tracks end at each row's last unit and run the other way, to two Metal5 spines beside the
N-side column, and the VTUNE rows moved above the VCOMP rows, so that the gate resistors drop
straight to the top row's tracks (Layout of vco_ring, Wiring). Capacitance of each gate net in core
A, summed over every capacitor that Magic extracts on it (build/magic/vco_ring.spice from `make
layout`, extracted layout, before on commit 8940510, after on the present layout, fF):

| Gate net | Well | Substrate | Other gate | Own tank node | Other nets | Total |
|---|---|---|---|---|---|---|
| VTUNE gtp, before | 220.78 | 194.45 | 103.25 | 38.74 | 26.74 | 583.96 |
| VTUNE gtp, after | 156.60 | 170.84 | 19.16 | 22.69 | 0.30 | 369.59 |
| VCOMP gcp, before | 221.67 | 47.20 | 87.02 | 2.09 | 59.14 | 417.12 |
| VCOMP gcp, after | 165.09 | 78.93 | 30.49 | 4.21 | 37.14 | 315.86 |

After the change the N-side nets read within 0.3 fF of these (Layout of vco_ring, Wiring). The total
falls by 37 %, short of the half we aimed at. Leaving out the capacitance to the own tank node,
which sits across the coupling MIMs, and counting the other gate twice, the load at the gate falls
from 648 to 366 fF, by 44 %. Most of what is left does not depend on the wiring. A scratch Magic
extraction of one unit drawn alone by the script's row code, with the options of `signoff extract`,
read 7.06 fF (6.06 fF to the well), so the 20 units take about 141 fF. The six coupling MIMs' bottom
plates give about 140 fF to the substrate by Magic's Metal5 area and fringe coefficients, not
extracted alone. A pitch of 2.3 um took only 4 fF more off each VTUNE gate in a scratch extraction
of the core alone. Dropping each unit's Metal2 gate bar would save 0.43 fF a unit, but the
extraction holds no resistance and would not show the gate resistance that this adds, so the bar
stays. The tank nodes fell from 313.14 to 304.96 fF.

The tuning bench on the new extraction (`signoff sim signoff/octavco.toml tuning --corner C`,
extracted ring with the other cells as schematic, GHz), first with the old bank and then with the
bank centred again:

| Bank (2Ca, Ca) | Corner | VCOMP | Low bottom | Low top | High bottom | High top | Overlap |
|---|---|---|---|---|---|---|---|
| 33.8u, 23.9u | slow | 0 V | 0.8823 | 1.0844 | 1.0102 | 1.3530 | 70.2 MHz |
| 33.8u, 23.9u | fast | 1.2 V | 0.9105 | 1.1061 | 1.0144 | 1.3283 | 85.3 MHz |
| 34.1u, 28u | tt | 0 V | 0.8748 | 1.0938 | 0.9851 | 1.3443 | 52.4 MHz |
| 34.1u, 28u | slow | 0 V | 0.8578 | 1.0795 | 0.9782 | 1.3514 | 40.4 MHz |
| 34.1u, 28u | cold | 0 V | 0.8584 | 1.0853 | 0.9769 | 1.3640 | 46.8 MHz |
| 34.1u, 28u | fast | 1.2 V | 0.8896 | 1.1020 | 0.9888 | 1.3267 | 61.5 MHz |

The limits are at most 0.90, at least 1.07, at most 1.05, at least 1.22 GHz and an overlap above
zero. With the old bank the low range's top at slow rose from 1.0588 GHz (Low range too narrow on
the extracted NQS tank) to 1.0844 GHz, but the lowest code's bottom at fast rose to 0.9105 GHz. To
centre the bank we took each code's 1/f^2 from these two runs as linear in the bank's MIM area. The
low range's top (RANGE 0, BAND 1) holds only 2Ca, which may grow by at most 7.6 % before it reaches
1.07 GHz at slow, while the lowest code at fast needs 2.3 % more 1/f^2 from 2Ca and Ca together. Ca
costs the low top nothing but narrows the band overlap, so we grew 2Ca by 1.8 % and Ca by 37 %
(34.1u and 28u), which the sums put at 1.0810 GHz top at slow, 0.8921 GHz bottom at fast and 43 MHz
least overlap. The bench then read 1.0795, 0.8896 and 40.4 MHz, so every range row holds at all four
corners, with 0.89 % margin on the low top at slow and 1.16 % on the lowest code at fast. Ca is now
two thirds of 2Ca, while its switch keeps half the 2Ca switch's width, so the BAND unit's Q falls to
about three quarters of the RANGE unit's. The ring holds 172709 um2 of MIM, under MIM.gR's 174800
um2, and measures 901.5 by 814.0 um, up from 894.9 by 757.2 um. DRC and LVS pass (`signoff run
signoff/vco_ring.toml --only drc,lvs`). No other bench has run on this layout yet, so the swing,
start-up, phase, pushing and phase noise figures of the last sign-off run belong to the ring before
it.

## NQS model on the other devices

With rfmode=1 on the switching, coupling, bank and kick devices as well (72 more NQS instances), the
schematic ring at tt, RANGE 1, BAND 0, VTUNE 0.6 V, VCOMP 0.6 V ran at 1.00608 GHz with 461.2 mV
peak differential on tank A, against 1.00743 GHz and 485.2 mV without. The run took 670 s and 1.76
GB instead of 55 s and 0.36 GB (one 24 ns transient each, KLU, run by hand from the tuning bench's
deck). The frequency moves by 0.13 %, well inside model_agreement's 1 %, but the swing falls by
5 %. We keep those devices quasi-static, since twelve times the CPU time would put the sign-off
far past its time, and we hold the slow corner's tank_swing to 316 mV (300 mV over 0.95) in the
datasheet, so that the swing row keeps its meaning with the lost 5 %.

## Phase noise of the ring

One tank of the ring has its parallel resistance R, loaded Q and peak differential swing A. Its
core drives it with a current whose fundamental lags the tank voltage by the coupling phase phi,
so the tank runs off resonance, f = f0 (1 - tan(phi) / (2 Q)). A noise current at the tank port
moves that frequency in two ways, and we split it into its part in quadrature with the tank
voltage, of density S_q, and its part in phase with it, S_i. Each comes from the .noise of the
held cycle, weighted over the cycle by sin^2 of the tank's phase for S_q and by cos^2 for S_i.

The quadrature part turns the phase of the drive, and the tank answers with a frequency step of
f R i_q / (2 Q A), which is Leeson's term. The in-phase part changes the in-phase drive, A / R,
against the quadrature drive that sets phi, which gives f tan(phi) R i_i / (2 Q A). It also moves
the swing by R i_i, and the varactors turn swing into frequency by -f / (2 C) dC/dA. Together the
in-phase gain is

    K_A = f tan(phi) / (2 Q A) - f / (2 C) dC/dA

and one tank alone would hold

    L1(df) = (R^2 / df^2) [S_q (1 + fc / df) (f / (2 Q A))^2 + S_i K_A^2]

The four tanks are locked to one frequency, and their noise sources are their own. Following "On
the phase-noise and phase-error performances of multiphase LC CMOS VCOs" (Andreani and Wang,
section II), each tank's noise moves the ring's common phase by a quarter of what it moves its
own tank by, so the ring holds a quarter of one tank's phase noise, L = L1 / 4, which is 6 dB
below one tank. For stationary noise, S_i = S_q, and no varactor slope, the bracket becomes
S_q (f / (2 Q cos(phi) A))^2. The ring is then one tank's Leeson figure with an effective Q of
Q cos(phi), over four.

In the ring the coupling term of K_A and the varactor term partly cancel, and the in-phase part
adds a few hundredths of a dB against the quadrature term, so the ring's white figure is close to
the quadrature part over four. The flicker corner fc applies to the quadrature part only. The
model bench prints the ring's figure, its white part and one tank's Leeson figure side by side,
and the README gives them from the sign-off run.

## Gate resistors' FM noise in the model

The model bench reads each gate network from circuits/vco_ring.spice: the rppd chain from the gate
to VSS (420 kohm for VTUNE, 210 kohm for VCOMP at 260 ohm a square), the coupling MIM and the
units. The gate node's capacitance holds the MIMs and the units, whose capacitance the bench reads
from two units beside the ring at the gate's share of the tank level. Far above the gate's pole
(about 15 kHz for VTUNE) the noise falls as 1 / (R C^2). The gain of one gate is KVCO over the
eight gates for VTUNE, and a step of every VCOMP gate for VCOMP, and the eight gates add in power.
The model bench read -144.7 dBc/Hz at tt, RANGE 1, BAND 1, VTUNE 0.6 V, where the model's KVCO
is 190 MHz/V, and -149.3 dBc/Hz in the lowest code (`signoff sim signoff/octavco.toml model
--corner tt` on commit 2299cdf). The VCOMP gates add below -180 dBc/Hz. The largest KVCO of the
tuning bench at tt, 518 MHz/V at VTUNE 0.4 V in the top code, scales the VTUNE part to about
-136 dBc/Hz. The VTUNE well resistor (257 kohm
with about 68 pF at the wells) moves every varactor at once and gives about -143 dBc/Hz by hand.
It is not in the model.

## Model bench on the NQS ring

Each operating point of the ring with its 320 NQS units took 20 to 40 s, against a few seconds
without rfmode, so the model bench ran past its 30 minutes at tt on the schematic. The bench
now writes each run of identical varactor units on one gate net as the first unit with m=20 in
its own decks (octavco.model_bench.parallel_units). The kit's MOS cell passes m to its device as
a multiplier, so this is the same circuit. An .ac at 1 GHz and tt of 20 separate 80u/0.24u units
and of one unit with m=20 both read 4.1709704963 pF and a Q of 21.7377 (run by hand). The
transistor transients that model_agreement compares with first ran the extracted netlist as it
was, one instance a unit. They now run the folded netlist of the sign-off, below.

## Noise check of the model

`make noise-check` (python3 -m octavco.noise_check) runs the model bench's decks at tt, RANGE 1,
BAND 1, VTUNE 0.6 V, VCOMP 0 V, and then the whole VCO for 1 us twice, with Gaussian currents held
for 50 ps across the four tanks, 20 dB above the tank's own quadrature noise from .noise. The two
runs differ only in their seed, so the difference of their common phase (the mean of the eight
outputs' edges) holds the injected noise alone. Its variance grows with the lag at a rate D, which
gives L(df) = D f^2 / df^2. The transients run the extraction with each varactor's 20 units as
one instance with m=20, the same circuit (Model bench on the NQS ring).

It was run once on the merged extraction of commit 2299cdf. The tank's quadrature noise read
7.99e-23 A^2/Hz, and the injected noise had a sigma of 8.98 uA. The model ran at 1.1021 GHz and
the transient at 1.0959 GHz, with Q 7.14, 365 mV of swing and a coupling phase of -9.9 degrees.
Over 986 periods from 100 to 1000 ns, referred to the tank's own noise, the model's white part
read -127.61 dBc/Hz at 1 MHz and the transient -129.74 dBc/Hz, with a statistical spread of
0.82 dB (one sigma). The difference of 2.14 dB misses the 2 dB aim by 0.14 dB, on the side where
the model is the more pessimistic.

A second pair of seeds (`python3 -m octavco.noise_check --seeds 303 404` on commit 33a7cdf, the same
extraction) read -127.61 dBc/Hz for the model and -130.49 for the transient, a difference of 2.88
dB with the same 0.82 dB spread, in 79 core-minutes. The two pairs put the model 2.5 dB above the
transient, so the model's white part is pessimistic by more than the 2 dB aim, and the item stands in
signoff/pending. Which part of the model holds the excess was not run apart.

## Gate resistor fault no longer caught on phase_noise

In the sign-off run of commit 88b45c4 the planted fault gate_resistor, whose gate resistor
segments are 2.2 um long (4.6 kohm for each VTUNE gate), read -123.75, -124.85, -126.51 and
-121.92 dBc/Hz at 1 MHz at slow, tt, fast and cold, against -126.31 to -128.00 for the design, so
phase_noise (-118 dBc/Hz) did not fail and the fault was not caught. Its gate FM noise read -123.5
dBc/Hz at cold. The ring's phase noise from four tanks lies 6 dB below one tank's Leeson figure,
which the fault used to break. A try that judged the fault on phase_noise_stretch (-125 dBc/Hz),
which the design meets at every corner and the fault breaks at three, ended in an error, since
signoff judges no stretch row in a fault run (`signoff run signoff/octavco.toml --only faults`,
stopped once that fault had read). The fault stays as it is, judged on phase_noise, and stands in
signoff/pending as a listed miss. A slip that breaks -118 dBc/Hz would need gate resistors near
1 kohm, so catching a plausible one needs a row of its own on the gate FM noise.

That row is now gate_fm_noise, the project's own, which holds the gate resistors' FM noise from the
model bench at -135 dBc/Hz at 1 MHz at every corner. The same patch runs a second time as the fault
gate_resistor_fm, judged on that row. In the sign-off run of commit 31cef53 the design read -137.86
dBc/Hz at worst (cold), and the fault -131.45, -126.90, -124.50 and -122.88 dBc/Hz at the four
corners, so gate_resistor_fm was caught. gate_resistor itself read -121.34 dBc/Hz at worst on
phase_noise against -125.90 for the design, and stays a listed miss.

## Model bench faults met while building it

The first cycle average weighted C(A cos theta) by cos^2 theta, which counts the capacitance at
the peaks of the swing. A varactor's charge moves with dv/dt, so it now weights C(A sin theta) by
cos^2 theta, and the zero crossing counts most. ngspice's notes on stderr landed inside a line that
the deck echoed ("supply -0.025 Note: Starting dynamic gmin stepping"), and the reader refused it.
The bench's ngspice runs now keep stderr in a file of their own, and both files are searched for
errors. A first try at per-run CPU time from ngspice's `rusage` was dropped, because this build
reports wall time there (two runs sharing one core each read twice the time).

With the planted gate resistor fault, one held operating point of the cycle (tt, RANGE 0, BAND 1)
failed to converge. Every op, ac and noise run in ngspice starts its operating point over, with
gmin and source stepping, and this one ran out of both. The model bench's held decks now put
1 pS on every node (rshunt = 1e12), and the same point then converged. In the sign-off run of commit 6571afd the planted fault
read -117.16, -116.40, -118.27 and -118.77 dBc/Hz at tt, slow, cold and fast, so phase_noise
failed at tt and slow, while the model stayed within 0.6 % of the transistors. The fault's
resistors are 2.2 um long, not 2 um, because the kit's rppd cell with one bend draws a leg of at
least 0.5 um: at 2 um it drew 2.18 um, and LVS refused the layout against the 2 um schematic, so
the first try of the fault gave no netlist at all.

## Crossing at slow with the inductor's coefficient on the NQS tank

With aluminium's coefficient on the inductor's resistance (Q near 8.2 at 85 C) the slow corner
swung 267 mV in the lowest band, and in codes 01 and 10 the outputs did not switch rail to rail
(`make crossings` on commit f7569d3, extracted ring). The varactors' NQS loss lowers the tank's
Q, and the larger buffers divide their input to about 0.72, so less swing reaches their gates.
The two causes were not run apart, and the case is not mended. The specification defines the
inductor by its Q of 10, so the case stands in signoff/pending as crossings:slow_inductor_tc
(doc/crossings.md, Results).

## Sign-off within its time

The whole `.ci/run` of commit 6561ad8 took 59.7 minutes and 414 core-minutes, against the 210 that
the budget holds. We looked for work that the benches repeat, records that mostly settle, and faults
that rerun more than their row. Every figure below is user CPU from GNU time, on the extracted ring,
while other runs shared the eight cores. Such sharing alone moved the CPU of unchanged decks by up
to 47 % between runs, so we compare decks that ran side by side where we can, and give the raw
figures of whole benches as they came.

### Model bench split

octavco/model_bench.py was 934 lines. It is now five modules. model_netlist reads the circuit files
and writes the ring out flat, model_decks writes the decks, model_logs reads their records,
model_evaluation computes a point's figures, and model_bench runs the decks and prints. The tests
moved with them. `signoff sim signoff/octavco.toml model --corner tt` printed the same table and
figures to the last digit on commit 6561ad8 and on the split (commit 2610501), and the bench now
leaves each deck's CPU beside its log (NAME.cpu), which gave the split below.

| Decks of the model bench, seconds | tt (2610501) | cold (6561ad8 with the timing) | cold (4aed3e0) |
|---|---|---|---|
| five tail decks | 6.4 | 10.8 | 8.5 |
| five tank decks, C-V tables, flicker, supplies | 196.1 | 257.6 | 128.8 |
| five held cycles, 16 angles with .noise | 125.2 | 149.7 | 144.7 |
| four 24 ns transients | 53.4 | 62.1 | 84.4 |
| whole bench, user CPU | 401.7 | 501.8 | 390.9 |

### Work the model bench did twice

Every op, ac and noise analysis in ngspice solves its operating point from the start. The tank deck
ran an op before each ac point, and the ac point then solved the same point again, while only the
first op of the main table is read. It also walked each C-V table back down to 0 V, op by op, and the
cycle deck stepped up to the amplitude before its first angle. Neither can help the next analysis,
which starts over anyway. We dropped all three, keeping the one op that gives core A's tail and
source. Run side by side on the tank deck of cold, RANGE,BAND 11 (ngspice on the deck that the bench
wrote), the deck took 55.8 s as it was, 40.1 s without the op before each ac point, and 27.1 s
without the walks as well, and its ac and unit lines were the same to every printed digit. The
whole bench then printed the same table and figures as before at tt and at cold, to the last digit
(commit 4aed3e0 against 6561ad8). Its CPU at cold fell from 501.8 s to 390.9 s, with the tank decks
from 257.6 s to 128.8 s, while the unchanged transients rose from 62.1 s to 84.4 s on the busier
machine. With the gate resistor fault planted (a copy of commit 4aed3e0 with
tests/faults/gate_resistor.patch, after `make layout`), the bench at tt converged at every point and
read -128.91 dBc/Hz of gate FM noise and -124.50 dBc/Hz of phase noise, so the fault is still caught
on gate_fm_noise there. The other corners were not run with the fault.

### A bench of its own for the gate FM noise

The gate FM noise needs the tail and tank decks and the held cycle's op and ac, since the gain of
each gate comes through the coupling shift, but not the cycle's .noise, the flicker run or the
transients. On the decks of cold, RANGE,BAND 11, the cycle took 30.1 s with its .noise and 19.2 s
without it, and the tank deck took 27.1 s, so such a bench would cost about 65 % of the model bench
(about 48 s against 74 s a point, with a quarter of the transients). The model bench still has to
run whole for phase_noise and model_agreement, so the own bench would run at every corner beside it,
and the fault would save only the other 35 %. That comes to about 2.3 model benches for the row and
its fault, against 2 now, so we kept gate_fm_noise on the model bench. This is an estimate from the
decks, not a run of such a bench.

### Fewer held angles

With 8 angles in place of 16, the model bench at tt moved freq_error_pct from 0.692 to 0.603 and
phase noise from -126.70 to -126.57 dBc/Hz, and at cold from 0.358 to 0.381 and from -126.47 to
-126.39 (commit 4aed3e0 with ANGLES = 8, `signoff sim signoff/octavco.toml model` at each corner).
The cycle decks took 62.9 s in place of 169.5 s at tt. The move of 0.089 in model_agreement is about
three tenths of its margin at tt, so we kept 16 angles.

### Builds of the faults

gate_resistor, gate_resistor_fm and varactor_length each edit layout/vco_ring.py, and the simulated
ring takes its rppd lengths and its varactor lengths from the drawing, since layout/merge_fingers.py
keeps Magic's resistor lines and merges fingers by their drawn length. So each of these faults still runs
`make layout`, which took 24.5 s of CPU with the gate resistor patch. tail_decode edits only
vco_bias and builds nothing.

In the sign-off run of commit 2f50952 the build of gate_resistor failed on a missing
/tmp/via_stack_code_pre.py. The kit's PCell library writes each preprocessed PCell module to one
fixed name in the temporary folder and deletes it once loaded, so layouts built at once can take the
file from each other. `make layout` now gives KLayout and the extraction a temporary folder in each
tree's own build folder.

### Records that settle from the kick

The phase and pushing records started from a kick of 15 mA for 200 ps into each tank, which throws
each tank well past its swing of about 0.4 V, and spent most of their length settling from it. One
phase sample (tt, RANGE 1, seed 1, 60 ns from the kick, read over the ten periods before each time)
read 1.705 degrees at 40 ns and 1.697 at 60 ns after 15 mA, and 1.706 at 32 ns and 1.698 at 60 ns
after 4 mA, which starts each tank near its final swing. So a 4 mA kick reaches at 32 ns what 15 mA
reached at 40 ns. We kept the kick in place of initial conditions on the tank nodes, since an
operating point with the tank nodes held apart drives the inductors' series resistance with large
DC currents, and the inductors' own initial currents need uic, which would start every bias node at
0 V as well.

Both benches were then run whole, old and new, on the same netlist and seeds. The phase bench
(`signoff sim signoff/octavco.toml phase --corner tt`, 16 samples, commit 4aed3e0 and the same with
a 4 mA kick and a record from 18 to 32 ns, which is commit df53123) read as below.

| Sample | RANGE 0, 40 ns after 15 mA | RANGE 0, 32 ns after 4 mA | RANGE 1, 40 ns after 15 mA | RANGE 1, 32 ns after 4 mA |
|---|---|---|---|---|
| 1 | 1.130 | 1.136 | 1.705 | 1.706 |
| 2 | 1.274 | 1.258 | 1.625 | 1.622 |
| 3 | 0.780 | 0.780 | 1.144 | 1.152 |
| 4 | 1.010 | 1.023 | 1.700 | 1.705 |
| 5 | 0.488 | 0.495 | 1.351 | 1.353 |
| 6 | 1.402 | 1.399 | 1.925 | 1.929 |
| 7 | 0.947 | 0.933 | 1.146 | 1.148 |
| 8 | 1.170 | 1.172 | 1.858 | 1.854 |
| sigma | 0.272 | 0.269 | 0.286 | 0.285 |

Each sample moved by at most 0.016 degree, and the worst, sample 6 of RANGE 1, by 0.004, within a
tenth of its 0.075 degree of margin. The frequencies rose by about 0.1 MHz in every sample, the
drift that the last nanoseconds of the old record still held. The 16 samples took 1029 s of CPU in
place of 1378 s, and the whole runs 1054 s and 1406 s.

At cold, where phase_spacing misses (signoff/pending), the same pair of runs (commits 4aed3e0 and
df53123, 16 samples each) read:

| Sample | RANGE 0, 40 ns after 15 mA | RANGE 0, 32 ns after 4 mA | RANGE 1, 40 ns after 15 mA | RANGE 1, 32 ns after 4 mA |
|---|---|---|---|---|
| 1 | 1.677 | 1.683 | 2.212 | 2.236 |
| 2 | 1.716 | 1.705 | 1.968 | 1.967 |
| 3 | 1.206 | 1.204 | 1.478 | 1.500 |
| 4 | 1.309 | 1.299 | 2.206 | 2.202 |
| 5 | 0.908 | 0.912 | 1.440 | 1.457 |
| 6 | 1.619 | 1.620 | 2.065 | 2.063 |
| 7 | 0.937 | 0.931 | 1.266 | 1.270 |
| 8 | 1.120 | 1.117 | 1.314 | 1.312 |
| sigma | 0.305 | 0.305 | 0.381 | 0.380 |

The old run repeats the sign-off's 2.212 degrees at sample 1. The same three samples lie above 2
degrees in both runs, and each sample that passes moved by less than a tenth of its own margin
(sample 2 of RANGE 1, 0.032 degree inside the limit, by 0.001). The worst sample rose by 0.024
degree, to 2.236, and samples 3 and 5 of RANGE 1 by 0.022 and 0.017, so at cold the cut reads
slightly worse, never better. The 16 samples took 1226 s in place of 1844 s, on a machine that
was busier during the old run.

The pushing bench at cold in its four codes (`signoff sim signoff/octavco.toml pushing --corner
cold`) moved its supply step from 18 ns to 10 ns and its window from 24 to 52 ns to 16 to 44 ns, so
each run is 8 ns shorter, with the 4 mA kick.

| RANGE, BAND | pushing, 15 mA, 52 ns | pushing, 4 mA, 44 ns | ripple, 15 mA | ripple, 4 mA |
|---|---|---|---|---|
| 0, 0 | 10.601 | 10.809 | 14.812 | 14.854 |
| 0, 1 | 7.866 | 8.073 | 10.086 | 10.355 |
| 1, 0 | 0.571 | 0.896 | 2.999 | 3.174 |
| 1, 1 | 3.746 | 3.442 | 4.691 | 4.772 |

The largest move is 0.33 MHz/V in pushing and 0.27 MHz/V in ripple pushing, against a tenth of
their margins of 1.44 and 1.02 MHz/V, so we took the cut. The stretch row at 10 MHz/V stays missed,
at 10.809 in place of 10.601. The run took 395 s of CPU in place of 527 s (commit 5924f33 against
4aed3e0).

### Per bench at one corner

| Bench, corner | Before, core-minutes | After, core-minutes | Commits | What moved |
|---|---|---|---|---|
| model, cold | 8.4 | 6.5 | 6561ad8, 4aed3e0 | nothing printed |
| model, tt | 5.9 (6.7 on the split) | 6.8 | 6561ad8 (2610501), 4aed3e0 | nothing printed; the unchanged transients took 47 % more CPU in the later run |
| phase, tt, 16 samples | 23.4 | 17.6 | 4aed3e0, df53123 | at most 0.016 degree a sample |
| phase, cold, 16 samples | 31.2 | 20.9 | 4aed3e0, df53123 | at most 0.024 degree a sample, the same three above 2 |
| pushing, cold | 8.8 | 6.6 | 4aed3e0, 5924f33 | at most 0.33 MHz/V |

The other benches were not changed or timed. Scaled to the whole run of 414 core-minutes with the
shares that the run folders gave (phase about 130, pushing 50, model 34 and the two gate resistor
faults about 50), the cuts take about 33 core-minutes off the phase bench, 12 off pushing and, by
the cold run, about 19 off the model bench and its faults, about 350 core-minutes in all. That is
still far over the 210 of the budget, and no whole run was made.


### The whole run after the cuts

The whole `.ci/run` of commit f7ee0f0 on a clean clone with an empty HOME took 39.9 minutes on
eight cores and 271.4 core-minutes of user time, against 59.5 minutes and 410.5 core-minutes for
commit c01be8d. Its spec check took 27.3 minutes (41.6 before) and its faults 8.4 (13.2). The
decks' CPU files give the phase bench 72.6 core-minutes for 64 samples, the tuning bench 39.1 and
the model bench 29.0 over the four corners. Every row read as in the run of c01be8d except the
phase steps (2.236 degrees at cold, RANGE 1, against 2.212, the same three samples above 2) and
pushing (10.81 MHz/V static and 14.85 after the step, against 10.60 and 14.81). That is still over
the 210 core-minutes of the budget and the 240 that a two-core machine needs to stay within two
hours. What is left to cut is mostly the phase bench's 320 NQS varactor instances a sample and the
two gate resistor faults, which rerun the model bench at four corners because both of its locked
rows name the bench `model`.

## Phase budget with every lever priced

### What the budget runs

`make phase-budget` runs the phase deck (40 ns from a kick, steps read over the last ten periods)
without statistical mismatch, with the varactors folded, once nominal and fifteen times with one
unit of a group offset, at slow and cold in both ranges, BAND 1, VTUNE 0.6 V. That is 64 runs of
about 19 s of CPU each. The budget on the circuits of commit dd48343 took 1196 s of user time, 6.9
minutes on three processes. Since the phase record was cut to 40 ns the budget still asked for 20
periods and stopped with an error, so it now reads the bench's own ten periods. It prints one row a
point, with the frequency of that point's nominal run beside the terms.

Step sigma in degrees, schematic, circuits of commit dd48343 (`python3 -m octavco.budget
--tail-units 7 5 --jobs 3`):

| Point | frequency, GHz | switching pair | coupling pair | tail | VTUNE varactor | VCOMP varactor | bank switch | MIM | buffer | total |
|---|---|---|---|---|---|---|---|---|---|---|
| cold, RANGE 0 | 0.9302 | 0.151 | 0.174 | 0.185 | 0.401 | 0.004 | 0.014 | 0.112 | 0.386 | 0.641 |
| cold, RANGE 1 | 1.0937 | 0.190 | 0.253 | 0.316 | 0.630 | 0.006 | 0.016 | 0.045 | 0.398 | 0.871 |
| slow, RANGE 0 | 0.9218 | 0.187 | 0.239 | 0.069 | 0.481 | 0.005 | 0.009 | 0.139 | 0.241 | 0.637 |
| slow, RANGE 1 | 1.0846 | 0.173 | 0.306 | 0.138 | 0.690 | 0.007 | 0.020 | 0.052 | 0.260 | 0.830 |

The buffers, tails and both pairs sum in squares to 0.599 degree at cold, RANGE 1, and 0.458 at
slow, RANGE 1. Their separate runs show which offset each term is. At cold, RANGE 1, one sigma of
threshold gives 0.174 degree for the switching pair, 0.306 for the tail and 0.280 and 0.266 for the
buffer's NMOS and PMOS, against 0.076, 0.079, 0.042 and 0.089 for their geometry. The coupling pair
is the other way round, 0.034 for threshold and 0.251 for geometry, nearly all the 2 nm length
offset. More units at the same width only cut the geometry part, so they pay for the coupling pair
alone, and the other three need area or a lower sensitivity.

### Each lever on its own

Each trial is a copy of the circuits of commit dd48343 with one change, priced with `python3 -m
octavco.budget --circuits TRIAL --tail-units 7 5 --groups GROUP` and `python3 -m octavco.levers
--circuits TRIAL --out build/levers/NAME` (commit 7ed0471, schematic). octavco.levers reads the
low range's top at slow (RANGE 0, BAND 1, VTUNE 0.1 V, VCOMP 0 V) and its bottom at fast (RANGE 0,
BAND 0, VTUNE 1.1 V, VCOMP 1.2 V), the VCOMP values that the tuning bench chose there, from the
phase deck's record, the swing and settle time of the startup deck at slow, the mean supply
current at tt (RANGE 0, BAND 1, VTUNE 0.6 V, 26 to 40 ns of the phase deck), and the user CPU of
one phase sample at tt (RANGE 1, mismatch drawn, every varactor unit an instance of its own). The
terms are given at cold R0, cold R1, slow R0 and slow R1.

| Lever | Terms moved | Low top, slow, GHz | Low bottom, fast, GHz | Swing, slow, mV | Settle, slow, ns | Supply, tt, mA | One sample, tt, s |
|---|---|---|---|---|---|---|---|
| present design | switching 0.151, 0.190, 0.187, 0.173; coupling 0.174, 0.253, 0.239, 0.306; tail 0.185, 0.316, 0.069, 0.138; buffer 0.386, 0.398, 0.241, 0.260 | 1.0732 | 0.8552 | 339.6 | 102.9 | 9.882 | 89.8 |
| both pairs in 8 units a side (10u and 50u, five fingers) | switching 0.143, 0.178, 0.182, 0.165; coupling 0.116, 0.162, 0.161, 0.198 | not run | not run | not run | not run | not run | not run |
| both pairs in 16 units a side (5u in two fingers, 25u in five) | switching 0.116, 0.162, 0.157, 0.153; coupling 0.072, 0.090, 0.096, 0.109 | 1.0704 | 0.8554 | 346.9 | 98.6 | 9.872 | 88.4 |
| coupling pair alone in 16 units of 25u in two fingers | not run | 1.0645 | not run | not run | not run | not run | not run |
| buffers in 12 units a side at the same width | buffer 0.398, 0.381, 0.251, 0.266 | not run | not run | not run | not run | not run | not run |
| faster buffer edges, 1.5 times the width at L 0.18u | buffer 0.312, 0.328, 0.180, 0.194 | 1.0682 | 0.8525 | 332.8 | 109.2 | 11.103 | 76.1 |
| the same behind a 300 fF coupling MIM | buffer 0.322, 0.337, 0.182, 0.198 | 1.0696 | 0.8541 | 339.4 | 106.0 | not run | not run |
| tails of 40u by 2u, diode 16u by 2u, 1.2 kohm filter, NTAIL charged at enable | tail 0.100, 0.170, 0.037, 0.072 | 1.0733 | 0.8554 | 344.9 | 49.7 | 9.890 | 81.8 |

The CPU of a sample is set by the 320 NQS varactor units. The machine was shared with other runs,
so the spread of 76 to 90 s between trials is the machine's, and none of these quasi-static levers
moves it measurably. The trials were then judged lever by lever.

- Coupling pair. Sixteen units cut the term by a factor of 2.7 at cold, RANGE 1, a little more than
  the factor of 2 that four times the instances predict. The finger count matters for frequency. In
  two fingers a unit the sixteen units lowered the low range's top at slow by 0.8 %, to 1.0645 GHz,
  below the row, while five fingers a unit, as in the four units before, left it where it was.
- Switching pair. Its term is mostly threshold. Sixteen units took only its geometry part away,
  0.190 to 0.162 degree at cold, RANGE 1, and with the coupling units they lowered the low range's
  top at slow by 0.26 %, leaving 0.04 % above 1.07 GHz on the schematic. We did not take them.
  Area would help, but the switching pair sits on the tank and the low range's top has no room.
- Buffers. Twelve units changed nothing, as the split predicts. 1.5 times the width gives faster
  edges into 50 fF and more gate area, and the term fell by 1.2, about the root of the area, so the
  threshold moves the trip point more than the drive moves the delay. It costs 0.47 % of the low
  range's top at slow (1.0682 GHz, under the row) and 1.2 mA. Behind a 300 fF coupling MIM it still
  costs 0.34 % (1.0696 GHz). Neither was taken.
- Tails. Four times the area halves the threshold term. The earlier trial of this size did not
  start within its 260 ns record at slow, since the 100 uA reference slews four times the gate
  capacitance. A path in vco_bias now charges NTAIL from enable until kd1 rises about 9 ns later:
  two series PMOS switches (ENB and a copy of kd1) and a 0.4 kohm rppd pull NTAIL up, while a diode
  ten times the bias diode holds it near its final level, and both let go before the kick. With it
  the slow corner settles in 49.7 ns. The filter resistor went from 2.5 to 1.2 kohm for the larger
  gates.

The NTAIL charge was checked by recording NTAIL over the first 120 ns of the startup deck (a copy of
the deck with NTAIL saved, schematic, circuits of commit 6fbc7c8 at slow and of the 40u trial at
fast and cold). At slow NTAIL reaches 0.516 V at 15 ns against 0.524 V at 120 ns. At cold it reaches
0.533 V at 15 ns against 0.528 V at 120 ns. At fast the charge overshoots, 0.545 V at 10.9 ns
against 0.454 V at 120 ns, and it comes back in about 50 ns through the filter. The tails then run
hot for some tens of nanoseconds after enable at fast. We did not run the stress or reverse benches
on that start.

One finding came from the mirror. Tails of 40u in four fingers (10u) against a diode in four
fingers of 4u put 16 % more current in the tails, 8.98 mA against 7.82 mA from the supply at the
operating point of the budget's nominal run at cold, RANGE 0. The kit's devices carry a width
dependence that a plain W ratio does not cancel, so the diode and the tail units both use 8u
fingers (16u in two, 40u in five), and the charge diode too (160u in twenty).

### The mix taken

Coupling pair in 16 units a side of 25u in five fingers, tails of 40u by 2u in five fingers with
the diode at 16u by 2u in two, the 1.2 kohm filter and the NTAIL charge. The switching pair and the
buffers are as before. Step sigma in degrees, schematic, commit 6fbc7c8 (`python3 -m octavco.budget
--tail-units 7 5 --jobs 3`, 1786 s of user time on a machine shared with other runs):

| Point | frequency, GHz | switching pair | coupling pair | tail | VTUNE varactor | VCOMP varactor | bank switch | MIM | buffer | total |
|---|---|---|---|---|---|---|---|---|---|---|
| cold, RANGE 0 | 0.9303 | 0.139 | 0.076 | 0.099 | 0.390 | 0.004 | 0.013 | 0.109 | 0.394 | 0.595 |
| cold, RANGE 1 | 1.0915 | 0.187 | 0.096 | 0.168 | 0.624 | 0.006 | 0.016 | 0.044 | 0.407 | 0.793 |
| slow, RANGE 0 | 0.9231 | 0.178 | 0.102 | 0.034 | 0.427 | 0.004 | 0.006 | 0.123 | 0.243 | 0.547 |
| slow, RANGE 1 | 1.0843 | 0.169 | 0.115 | 0.071 | 0.647 | 0.007 | 0.018 | 0.049 | 0.262 | 0.733 |

Buffers, tails and both pairs now sum in squares to 0.488 degree at cold, RANGE 1 (0.599 before)
and 0.339 at slow, RANGE 1 (0.458 before). That is short of the 0.3 aimed at. The buffer, 0.407
degree at cold, RANGE 1, is most of what is left, then the switching pair's threshold term. Both
need gate area, which lowers the low range's top at slow, and that corner has 0.3 % left on the
schematic. Taking them needs room in the bank, a smaller 2Ca with the low range's ends moved back
up, which belongs with the lower high range and was not tried here.

octavco.levers on commit 7ed0471 (the circuits of 6fbc7c8, schematic): the low range's top at slow
1.0731 GHz, its bottom at fast 0.8560 GHz, swing at slow 338.5 mV and settle 42.4 ns, supply at tt
9.712 mA, one phase sample at tt 87.6 s of CPU. The supply falls by 0.17 mA, since with 8u fingers
on both sides the tails carry a little less than before.

### Benches on the mix

Single benches on the schematic, commit 6fbc7c8 for the circuits:

| Bench | Command | Figure | Before (commit dd48343) | Limit |
|---|---|---|---|---|
| startup, slow | `signoff sim signoff/octavco.toml startup --corner slow --schematic` | swing 338.5 mV, settle 42.4 ns, 536 s of CPU | 339.6 mV and 102.9 ns from octavco.levers | at least 300 mV, at most 200 ns, aim 120 ns |
| low range top, slow | `python3 -m octavco.levers` (above) | 1.0731 GHz | 1.0732 GHz | at least 1.07 GHz |
| octaphase, tt | `signoff sim signoff/octavco.toml octaphase --corner tt --schematic` | 4 working codes, supply 8.06 to 10.95 mA, 1399 s of CPU | 4 codes, 7.83 to 10.75 mA on the extracted ring (sign-off run of commit c01be8d) | 4 codes, at most 20 mA |
| startup, slow, extracted ring | `signoff sim signoff/octavco.toml startup --corner slow` after `make layout` on commit a160592 | swing 374.6 mV, settle 51.0 ns | 376.5 mV and 102.4 ns (Phase error budget on the NQS tank) | at least 300 mV, at most 200 ns |
| low range bottom, fast | `python3 -m octavco.levers` (above) | 0.8560 GHz | 0.8552 GHz | at most 0.90 GHz |
| tuning, slow | `OCTAVCO_PROCESSES=2 signoff sim signoff/octavco.toml tuning --corner slow --schematic` | no figure | no figure | |
| tuning, fast | `OCTAVCO_PROCESSES=2 signoff sim signoff/octavco.toml tuning --corner fast --schematic` | VCOMP 0 V, low range 0.8576 to 1.095 GHz, high range 0.952 to 1.3256 GHz, overlap 76.0 MHz, 2350 s of CPU | not run on the schematic | low bottom at most 0.90, low top at least 1.07, high bottom at most 1.05, high top at least 1.22 GHz |

The tuning bench at slow stops on the schematic before and after the change with the same error:
at RANGE 0, BAND 0, VTUNE 1.1 V and VCOMP 0.6 V the ring runs near 0.83 GHz, and OUT2 has nine
rising edges in the 12 ns window, one short of the nine full periods it reads. The window holds
about ten periods there, so whether the last edge falls inside it depends on the phase that the kick
leaves. It is the bench's margin, not the design's, and we left the bench alone. The tuning bench now
takes OCTAVCO_PROCESSES as a cap on its ngspice processes, so that it can run on a shared machine.

### Drawn ring

layout/vco_ring.py draws the coupling pair as sixteen units a side in eight ABBA groups with a dummy
at each end, and the tail row as 32 units of 40u by 2u in five fingers. The taller tail row needed
the gap between the top and bottom cores to grow from 52 to 62 um, and the wider coupling row moved
the tank node balance, so N_BALANCE went from 101 to 136 um (Layout notes). `signoff run
signoff/vco_ring.toml --only drc,lvs` passes DRC and LVS on commit a160592 (bounding box 990.5 by
814.0 um, 693 devices in the merged netlist). The switch_side fault still applies, since the
switching row is unchanged. Of the benches on the extraction only startup at slow has run on this
layout (above). The drawn ring's own phase row has not.


### The mix on the extracted ring, held back

The first whole sign-off of the mix on its drawn ring (`.ci/run` on a clean clone of commit 2a8d17c,
stopped once the spec check had run tuning, phase and pushing at every corner) missed a row that
the schematic had met. The low range's top at slow read 1.0678 GHz against the 1.07 GHz of
low_range_top, where the old ring read 1.0749 GHz. The schematic had moved it by only 0.1 MHz, so
the loss is the drawn wiring of sixteen coupling units a side and the longer core. The other range
ends held (low range 0.8541 to 1.0678 GHz at slow, high range up to 1.3442 GHz at cold, overlap at
least 40.2 MHz). The phase bench drew other samples, since the coupling and tail instances changed,
and read 3.016 degrees at cold, RANGE 1, with 5 of 64 samples above 2, four of them sample 7 of
RANGE 1 at each corner. Pushing read at most 12.08 MHz/V (slow, RANGE 1, BAND 1) and ripple
pushing at most 9.14 MHz/V.

So circuits/ and layout/vco_ring.py went back to the drawn ring of commit 6561ad8, and the mix
(commits 6fbc7c8 and a160592) waits for the bank to be centred again. The gate-grouped tank
(Varactor step spread by gate groups) takes 2Ca from 34.1u to 28.1u and leaves the low range's top
2.0 % above its row at slow on the schematic, which is the room both changes need.

## Varactor step spread by gate groups

The VTUNE varactor of 20 units of 80u/0.24u put its whole C-V step between VTUNE 0.3 and 0.55 V,
so KVCO changed about 50 to 1 over VTUNE 0.2 to 1.0 V (556 MHz/V at 0.4 V in the top code), and at
VTUNE 0.6 V the varactor already showed more than 90 % of its largest capacitance and all of its
length error. We now split each VTUNE varactor into four gate groups whose gates sit at different
DC levels, so that the groups step one after another as VTUNE rises.

This tank exists on the schematic only, in commits 1e722fc to e4ac3d1, which the history keeps
beside the present circuits. It is not yet in circuits/, because the drawn ring has not been
redrawn for it, the model bench does not yet read gate groups, and the least varactor Q on the
schematic is below the varactor_q row. Every figure below is from the schematic at those commits.

### Groups and ladder

Each group has its own share of the 21.6 pF coupling MIM and is held through rppd at a tap of a
ladder in vco_bias. Its rppd is 20 / n times the old 416 kohm (1600 squares of 0.5u), so every gate
keeps the old time constant of about 10 us. The two varactors of a tank stay equal devices. Offsets
are the ladder's taps from an operating point of vco_bias with the reference and EN on (scratch deck
with the corner headers, 1.2 V at tt, 1.08 V at cold). They follow the rppd corner: the top tap reads
0.532 V at slow and 0.431 V at fast (varactor_q bench).

| Group | Units | Gate offset, tt / cold | Coupling MIM | Gate rppd |
|---|---|---|---|---|
| 0 | 7 | VSS | 2 of 50.2u, 7.56 pF | 6 of 381u, 1.19 Mohm |
| 1 | 5 | 0.162 / 0.159 V | 2 of 42.4u, 5.4 pF | 8 of 400u, 1.66 Mohm |
| 2 | 4 | 0.325 / 0.317 V | 1 of 53.7u, 4.32 pF | 10 of 400u, 2.08 Mohm |
| 3 | 4 | 0.487 / 0.476 V | 1 of 53.7u, 4.32 pF | 10 of 400u, 2.08 Mohm |

We chose the split with a scratch deck of one tank side's grouped varactor behind its MIMs, driven
at the tank node by a 1.1 GHz sine of 0.3 V on VDD, taking the cycle-averaged capacitance from the
fundamental of the current at each VTUNE. K = 1/f^2 was then taken as linear in that capacitance in
each code, fitted to the two VTUNE ends of the extracted tuning table of commit 31cef53 (README,
Tuning). Predicted KVCO of the top code at tt, MHz/V at VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V:

| Split, units at gate offset | Top code KVCO | Ratio |
|---|---|---|
| 20 at 0 V (the old varactor) | 398, 529, 262, 50, 11 | 49 |
| 5 each at 0, 0.15, 0.3, 0.45 V | 118, 325, 391, 277, 121 | 3.3 |
| 5 each at 0, 0.2, 0.4, 0.6 V | 86, 263, 321, 285, 190 | 3.7 |
| 7, 5, 4, 4 at 0, 0.2, 0.4, 0.6 V | 133, 317, 321, 242, 154 | 2.4 |
| 7, 5, 4, 4 at 0, 0.18, 0.36, 0.54 V (taken) | 145, 336, 341, 245, 136 | 2.5 |

Equal groups leave VTUNE 0.2 V on the foot of the first group's step, so the first group holds more
units. The widest spacing loses range above VTUNE 1.1 V and puts the last group deeper into
accumulation at VTUNE 0.1 V, where its Q is lowest. The same split predicted a ratio of 5.5 in the
top code at cold, where the threshold is higher and the first group's step starts later.

The ladder is three rppd segments of 9.1 kohm fed by about 18 uA mirrored from the reference. With
EN low the reference is shunted to VSS, so every tap and gate falls to VSS. The NMOS mirror device
first had its drain on VDD less a PMOS Vsg, and the taps moved by 7.1 % from 1.08 to 1.32 V at tt,
which at 374 MHz/V would have added about 20 MHz/V of static pushing in the top code. A cascode
(xlk) took that to 2.1 %, 0.481 to 0.492 V on the top tap, about 5 MHz/V by the same estimate.

Each tap reaches its gates through a filter of 500 kohm and 2 pF MIM, since the mirror's flicker
noise and the ladder's own noise reach all eight gates of a group alike. At 1 MHz the taps read
1.48e-8, 1.69e-8 and 2.02e-8 V/sqrt(Hz) with the filter (.noise of vco_bias at tt, scratch deck),
against about 1e-7 without it. An accumulation MOS gate of 100 um2 in place of the MIM read
7.0e-8 to 8.5e-8 and was not kept.

### Charging at enable

PRE lasts about 1.1 us after EN at tt and 1.0 us at cold, timed by 0.2 uA from the reference into
0.5 pF. For that time it joins a second ladder to the taps and shorts each group's rppd in the ring
(24 switches of 2u/0.13u). Each segment of the second ladder is 16 copies of the main segment, fed
with 16 times the current, so that both ladders share each corner's sheet and end resistance. A
switch in the source of the second ladder's PMOS took a quarter of its current, since 30 mV there
comes off its Vsg, so the switch sits in its drain. We first drew the second ladder's segments
wider and shorter, with the switch in the source; that pair missed the main taps by 2 to 25 %, and
we did not run the segment shape apart from the switch. A transient of
vco_bias with each group's eight gates lumped into one (eight times the capacitance, an eighth of
the rppd, scratch deck) gives each gate's error against its final level:

| Time after EN | tt, groups 1, 2, 3 | cold, groups 1, 2, 3 |
|---|---|---|
| 0.2 us | -56, -100, -129 mV | -63, -114, -153 mV |
| 1 us | -2.9, -5.9, -8.8 mV | -6.5, -12.8, -20.2 mV |
| 10 us | -2.9, -5.5, -8.1 mV | -6.1, -11.6, -17.4 mV |
| 50 us | -1.0, -1.7, -2.4 mV | -2.4, -3.9, -5.8 mV |

What is left at cold comes from the second ladder's PMOS, whose drain sits lower than the main
one's, and it settles through the 500 kohm tap filter with the group's gates (about 22 us). At 1 us
it is worth about 3 MHz in the top code at VTUNE 0.6 V by the group shares of KVCO, under one
band-selection count of 4 MHz. The octaphase frequency at 150 ns against the tuning bench was not
run.

### Well filter

VTUNE now reaches the wells through 164 kohm in place of 257 kohm. At VTUNE 0.6 V and tt the whole
VTUNE varactor of a side reads 3.34 pF (varactor_q, schematic), so each gate holds 416 kohm on
24.9 pF, 10.4 us, and the wells hold 40 pF of MIM and 8 times 3.34 pF in series with 21.6 pF,
23.2 pF, which with 164 kohm gives 10.4 us as well. By hand, the tuning port's pole rises from near
9 kHz to about 15 kHz.

### Bank and tuning

The high range sat 0.08 in K above its need, with the top code reaching 1.32 to 1.36 GHz, while its
bottom had far more room than the 1.05 GHz row asks. We moved it down with a smaller 2Ca and a fixed
MIM in its place: 2Ca went from 34.1u (1.74 pF) to 28.1u (1.19 pF), and two crossed 7.5u MIMs
between P and N add about 0.34 pF a side in every code. No varactor part is parked with RANGE. A
unit parked at a fixed gate level sits in accumulation at low VTUNE, and with its gate at 1.08 V it
read a Q of 3 to 9 over VTUNE 0.1 to 0.5 V (.ac at 1 GHz, tt, scratch deck), while a parked gate
that follows VTUNE would hang on the well net. The first run with 2Ca at 30.5u left the low range's
top at 1.0819 GHz at tt (tuning bench, schematic, before commit 1e722fc), 1.1 % above its row,
which the extraction's 1 to 1.5 % (Extraction lowers the frequency) would eat, so 2Ca went on down
to 28.1u.

Tuning bench on the schematic (`TUNING_PROCESSES=N signoff sim signoff/octavco.toml tuning --corner
C --schematic`), range ends in GHz at the VCOMP that the bench chose, margins against the rows:

| Corner, commit | VCOMP | Low bottom | Low top | High bottom | High top | Overlap |
|---|---|---|---|---|---|---|
| tt, 38ef533 | 0 V | 0.8563, 4.9 % | 1.1056, 3.3 % | 0.9222, 12.2 % | 1.2654, 3.7 % | 63.9 MHz |
| slow, 1e722fc | 0 V | 0.8437, 6.3 % | 1.0917, 2.0 % | 0.9164, 12.7 % | 1.2649, 3.7 % | 47.6 MHz |
| cold, abfc52c | 0 V, by the range ends | 0.8421, 6.4 % | 1.0980, 2.6 % | 0.9130, 13.0 % | 1.2726, 4.3 % | 57.3 MHz |
| fast, abfc52c | 0 V | 0.8683, 3.5 % | 1.1169, 4.4 % | 0.9279, 11.6 % | 1.2645, 3.6 % | 78.7 MHz |

Commit 1e722fc had the ladder without its cascode, whose taps at 1.08 V sat about 3 % lower than
now, and commit 38ef533 had its taps within 1 % of the present ones at 1.2 V, so the two runs stand
for the present tank within a few MHz. The tt run took 2194 s of user CPU (36.6 core-minutes) and
1283 s on two processes, the slow run 1956 s (32.6 core-minutes) and 810 s on three, and the fast
run 3184 s (53.1 core-minutes) and 2167 s on two. The cold run was stopped after the range ends at
VCOMP 0.6 and 0 V (0.8419, 1.0975, 0.9127 and 1.2718 GHz at 0.6 V), and its overlap comes from the
other four ends at VCOMP 0 V, run alone with the bench's deck (1046 s of CPU for the four). Both run the
320 varactor units as separate instances, as the schematic writes them. VCOMP moves little: at tt
the low range's top read 1.0819 GHz at VCOMP 0 V and 1.0798 GHz at 0.6 V (first run), and the
bench kept 0 V wherever it ran, since the VTUNE range covers the corners on its own. The VCOMP step
was not centred again.

KVCO in MHz/V at VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V, from the same runs:

| Code | tt | slow | fast |
|---|---|---|---|
| 0, 0 | 73.9, 178.4, 207.0, 149.3, 73.0 | 51.9, 168.1, 189.9, 145.3, 78.4 | 100.9, 192.8, 227.3, 145.8, 53.6 |
| 0, 1 | 106.7, 228.8, 266.8, 189.7, 92.3 | 83.7, 217.9, 252.2, 188.7, 101.9 | 133.6, 247.5, 288.0, 180.3, 66.2 |
| 1, 0 | 95.2, 255.2, 268.4, 191.3, 89.0 | 68.5, 241.1, 251.6, 189.5, 99.3 | 128.2, 275.8, 294.3, 182.0, 60.3 |
| 1, 1 | 147.0, 364.6, 374.8, 256.0, 116.7 | 121.3, 348.1, 362.4, 261.6, 135.5 | 182.9, 389.3, 397.9, 236.2, 75.5 |
| largest over least | 3.21 | 3.67 | 5.27 |

KVCO now changes by at most 3.21 to 1 at tt, against about 50 to 1 before, but the top code still
peaks at 374.8 MHz/V, above the 300 MHz/V aim. At fast the offsets are 10 % lower with the rppd and
the threshold lower too, so the steps crowd toward low VTUNE and KVCO at 1.0 V falls to 54 to
76 MHz/V, 5.27 to 1. The top code spans 252 MHz over VTUNE 0.1 to 1.1 V
at tt, 252 MHz/V on average, so no spread of the step brings its peak under 300 MHz/V with the
ends still above a quarter of it. The top code needs about half that span, so the lever is a
smaller varactor in RANGE 1, which needs a parking scheme that neither sits in accumulation nor
hangs on the well net.

### FM noise of the gate networks

We summed the FM noise at 1 MHz group by group with a small script, in the form of the model
bench's fm_gate (L = K^2 S_v / (2 df^2) for each gate). Each of a group's eight gates has its own
rppd, so their noise adds in power with a gain of K_k / 8, where K_k is the group's share of KVCO.
The ladder's tap noise reaches all eight gates alike through each gate's low-pass, so it adds with
the gain K_k. The shares come from the slope of each group's cycle-averaged capacitance alone in the
scratch deck above, the KVCO from the tuning runs, the tap noise from the .noise of vco_bias, each
rppd at 260 ohm a square and each gate node at its MIM plus 0.17 pF a unit. At tt, groups 0 to 3
hold 31, 37, 24 and 9 % of KVCO at VTUNE 0.6 V and 3, 8, 25 and 63 % at 1.0 V.

| Corner | Worst point | KVCO | Gate rppd | Ladder | Sum |
|---|---|---|---|---|---|
| tt | top code, VTUNE 0.4 V | 364.6 MHz/V | -136.9 | -154.4 | -136.8 dBc/Hz |
| tt | top code, VTUNE 0.6 V | 374.8 MHz/V | -138.0 | -150.9 | -137.7 dBc/Hz |
| slow | top code, VTUNE 0.4 V | 348.1 MHz/V | -136.4 | -154.9 | -136.4 dBc/Hz |

Both stay below -135 dBc/Hz. The tap filters keep the ladder 13 dB or more below the gates' own
resistors. The cold corner, where the budget puts the largest KVCO, was not summed, since its KVCO
grid was not run. The VTUNE well resistor is not in these figures.

### Varactor Q

The varactor_q bench now finds every gate group of one tank side, walks each group's rppd chain
to its tap, reads the taps from an operating point of vco_bias at the corner, and sums the groups'
admittances into the whole varactor at each VTUNE. Least Q over VTUNE 0.1 to 1.1 V on the schematic
(`signoff sim signoff/octavco.toml varactor_q --corner C --schematic`, commit abfc52c):

| Corner | Whole VTUNE varactor | VCOMP varactor | Group 3 unit at VTUNE 0.1 V |
|---|---|---|---|
| tt | 16.92 | 18.59 | 13.0 |
| slow | 15.73 | 18.94 | 11.3 |
| cold | 18.13 | 18.07 | 14.4 |
| fast | 17.82 | 17.93 | 14.6 |

The row asks for 20, which neither varactor meets on the schematic, the old one unit included
(18.59 at tt). The schematic's units carry the kit's own fringe estimate, which the extraction
replaces (Varactors of short units), and the extracted unit read about 3 higher. The groups at the
higher offsets sit in accumulation at low VTUNE, where the unit's Q falls, so the whole varactor's
least Q moves to VTUNE 0.1 V and drops by 1.7 at tt. Less offset on group 3 or a shorter unit would
raise it, at a cost in KVCO spread or range that we have not run.

### Phase error budget term

We priced the VTUNE varactor's term by the capacitance change for 2 nm more length on one unit,
large-signal, in the scratch deck (tank node at 0.3 V, VTUNE 0.6 V), summed in squares over a
side's units, against the same for the old varactor. The old term (Phase error budget on the NQS
tank) then scales by that ratio and by the cube of the frequency at the judged point.

| Corner, RANGE 1 | One unit, groups 0 to 3 | Side, root-sum-square | Old side | Old term | Frequency, old to new | New term |
|---|---|---|---|---|---|---|
| slow | 1.34, 1.03, 0.65, 0.41 fF | 4.50 fF | 6.08 fF | 0.695 | 1.0907 to 1.1349 GHz | 0.58 degree |
| cold | 1.31, 0.87, 0.49, 0.33 fF | 4.15 fF | 5.86 fF | 0.643 | 1.1018 to 1.1512 GHz | 0.52 degree |

The slow frequency is the mean of the tuning bench's points at VTUNE 0.5 and 0.7 V in the top code,
and the cold one a single point of the tuning bench's deck at VTUNE 0.6 V and VCOMP 0 V on the
schematic of commit abfc52c (102 s of CPU).
The spread step holds less of its length error at mid-band, about 0.71 to 0.74 of the old, but the
top code at VTUNE 0.6 V runs 4 to 4.5 % higher than on the old tank, and the cube of that takes
back about a third of the gain. We did not run `make phase-budget`; its varactor groups now offset one unit of
each gate group (octavco/budget.py).

### What the drawing must change

We did not redraw layout/vco_ring.py, so `make layout` no longer gives an extracted netlist that
matches the schematic, and every figure here is from the schematic. The drawing needs:

| Item | Now drawn | Schematic |
|---|---|---|
| VTUNE gate nets a core | gtp, gtn | gt0p to gt3p and gt0n to gt3n, eight nets, each with its own units, MIM and rppd chain |
| ring ports | | VG1, VG2, VG3 and PRE from vco_bias, taken to every core |
| VTUNE coupling MIM a side | 6 of 49u | 2 of 50.2u (group 0), 2 of 42.4u (group 1), 1 of 53.7u (group 2), 1 of 53.7u (group 3), 14403 um2 against 14406 |
| VTUNE units a side | 20 on one gate net | units 1 to 7, 8 to 12, 13 to 16 and 17 to 20 on the four gate nets; the two sides' groups interleaved alike |
| VTUNE gate rppd a side, w 0.5u | 4 of 200u, 0.8 mm | 6 of 381u, 8 of 400u, 10 of 400u and 10 of 400u, 34 segments and 13.49 mm; 272 segments and 107.9 mm in the ring against 32 and 6.4 mm |
| precharge switches | | 3 a side, 2u/0.13u NMOS across the rppd chain of groups 1 to 3, 24 in the ring, gates on PRE |
| 2Ca MIM | 34.1u | 28.1u |
| fixed MIM a core | | 2 of 7.5u between P and N, one with its top plate on each side |
| VTUNE well rppd | 2 of 245u | 2 of 158u |

The ring's MIM falls from 172709 to about 170150 um2, and vco_bias adds 4332 um2 (three 2 pF tap
filters and the 0.5 pF timer), which together stay under MIM.gR's 174800 um2 only if the buffers'
and the kick's MIM are not counted with them; the whole IP's MIM against the rule was not checked.
The gate rppd is 17 times longer than before, since each group keeps the old time constant on its
fraction of the MIM, so at the same width and pitch the gate resistors take 17 times their area.

### What the model bench must learn

octavco/model_bench.py reads one gate net a tank side, so on this schematic gate_network stops with
"vco_core has xctp* cap_cmim from P to 4 gate nets, not one", and five of its tests in
tests/test_model_bench.py fail on the design for that reason. The model bench and its gate_fm_noise
row need each group as its own network: its gate net, its MIMs, its units and count, its rppd chain
to a tap (VSS, VG1, VG2 or VG3) and the tap's voltage, so that the units beside the ring are biased
at each group's offset. The cycle-averaged capacitance and the share of KVCO then come group by
group, each group's eight gates add in power with the gain K_k / 8, and the tap noise of the ladder
adds once a group with the gain K_k, as above. The VTUNE well resistor is now 164 kohm.

### Not run

The pushing, ripple, octaphase, startup, phase and model benches were not run on the grouped tank,
nor any bench on an extraction, since the layout is not drawn. The cold tuning run was stopped after
its range ends, so its KVCO grid is missing, and the whole phase budget was not built. The fault
patches gate_resistor and varactor_length were written again for the grouped gate networks and
apply, but no fault was run.

## Tail bias noise at 1 MHz

The cores run current limited, so the tail current sets the swing, and the varactors on the steep
part of their C-V curve turn the swing into frequency. The mirror copies whatever noise NTAIL holds
into all 32 tail units at once. The tail filter was a 2.5 kohm rppd against the tail gates alone,
since its MIM had been taken out to speed up start-up (Tail mismatch at cold in the high range), so
its pole lay above 10 MHz and it passed 1 MHz whole. The model took its noise from .noise of the
held cycle at the carrier, where noise that moves the swing at baseband never shows. The hand
estimate in Phase noise estimate, about -150 dBc/Hz for the tail, assumed a slope about 60 times
smaller than the transistors give.

### The model's own part

The model bench now runs a bias deck at each point: .noise of v(NTAIL) at every offset at the whole
VCO's operating point with its inductors and EN high, then two transients at IREF 95 and 105 uA that
read the frequency and the mean NTAIL level. The slope df/dNTAIL times NTAIL's noise gives the FM
part, L = K^2 S_v / (2 f^2), which the bench prints beside the tanks' and the gate resistors' parts
and adds to the phase noise. ngspice runs no noise analysis on KLU, so these .noise runs use the
sparse solver. The project row bias_fm_noise holds this part at -128 dBc/Hz at worst, 10 dB below
phase_noise, so that it adds at most 0.4 dB to a total at that limit.

On the old filter (model bench on commit 4e23020, extracted ring):

| Corner, RANGE 1, BAND 1, VTUNE 0.6 V | NTAIL at 1 MHz | referred to IREF | df/dIREF | bias part | total |
|---|---|---|---|---|---|
| tt | 9.40 nV/rtHz | 6.90 pA/rtHz | 0.463 MHz/uA | -113.1 dBc/Hz | -112.9 dBc/Hz |
| slow | 10.93 nV/rtHz | 6.70 pA/rtHz | 0.419 MHz/uA | -114.3 dBc/Hz | -114.0 dBc/Hz |

Both miss phase_noise's -118 dBc/Hz. Of NTAIL's noise, about half the power is the 2.5 kohm rppd's
and the rest the diode's, much of it flicker noise.

### Filter and its charge at enable

The filter is now a 1 Mohm rppd with three 7.4 pF MIMs on NTAIL, a pole near 6 kHz. What is left
at 1 MHz is the resistor's own current noise into the 26 pF node, sqrt(4kT/R) / (2 pi f C), about
0.8 nV/rtHz. .noise of v(NTAIL) at RANGE 1, BAND 1, VTUNE 0.6 V (scratch decks on commit ed617ef,
extracted ring):

| Corner | 100 kHz | 1 MHz | 10 MHz | DC NTAIL |
|---|---|---|---|---|
| tt | 19.25 to 7.51 nV/rtHz | 9.40 to 0.759 | 4.44 to 0.098 | 514.63 to 511.79 mV |
| slow | 22.37 to 7.39 | 10.93 to 0.773 | 4.81 to 0.105 | 568.05 to 567.48 mV |
| cold | 17.07 to 5.67 | 8.34 to 0.566 | 3.96 to 0.075 | 556.95 to 556.38 mV |
| fast | 15.77 to 7.51 | 7.72 to 0.749 | 3.90 to 0.092 | 465.93 to 462.92 mV |

IREF alone would need more than 100 ns to charge 26 pF, so a charge path runs at enable. From the
kick's edge, for 11 to 19 ns (a 44 kohm and 0.49 pF delay), xmk copies the diode eight times over
and a 1:6 PMOS mirror puts that into NTAIL, while xmc, matched device for device to the copy,
clamps it. The charge ends within 25 mV of IREF at every corner. A 40u PMOS in its own well on IREF
then shorts the filter resistor until a 1.2 Mohm and 0.49 pF delay reaches VDD/2, 0.33 to 0.53 us
after enable, so the diode pulls NTAIL the rest of the way. Both are off in the enabled operating
point. On commit ed617ef (extracted ring), startup at slow reads 85.19 ns and 374.42 mV (102.36 ns
and 376.51 mV before), at tt 43.62 ns, at cold 69.14 ns. reverse_start holds 4 codes at tt and
fast, pushing at cold reads 10.21 MHz/V static and 11.39 after the step, and the largest terminal
voltage at fast is 1.3393 V. With the idle ties below (commit 22472da), startup at slow reads
86.98 ns and 374.26 mV, and reverse_start holds 4 codes at tt.

Attempts that failed on the way:

- A PMOS pull-up with a 16 times clamp diode, unregulated, was too weak at slow, and its clamp level
  ran from -22 mV at slow to +93 mV at fast. NTAIL froze 8 mV low, and startup at slow took
  195.8 ns with 352 mV of swing.
- The copy and the bypass switch on together tied IREF to the empty NTAIL, so the copy lost its
  reference, and the ring did not start within 260 ns at slow.
- A 16 times copy until kd1 with a 0.14 us window ended its charge about 100 mV short, and the
  window closed too early. NTAIL froze 21 mV low at slow (311 mV of swing).
- A 24 times copy ended 94 mV short at slow, for a startup of 125.5 ns.
- A 48 times copy from enable (commit b13dcaa) started at slow in 58.3 ns, but reverse_start at tt
  fell to 0 codes. The tails were on before the bench's reverse seed at 6 ns, so the reverse order
  grew before the ring's own kick. The charge now starts on the kick's edge.
- At 0.56 V and -40 C a 10u NMOS switch measured 15.5 kohm and a PMOS with its bulk on VDD 26 kohm,
  against 4.3 kohm for a PMOS in its own well. An 80u switch lifted NTAIL by 1.5 to 1.9 mV as the
  window closed, so it was halved to 40u.

### What the filter costs

With EN high, the tail gates and the disable switch xpd draw at most 5.5 nA through the 1 Mohm
resistor, less the few nA that the mirror's drains give back, so NTAIL sits 0.6 mV above to 4.7 mV
below the diode over tt, ss and ff, 1.08 and 1.32 V and -40, 27 and 85 C (.op of the whole VCO with
the extracted ring, scratch decks outside CI; Idle leakage into the filter, below). A larger resistor
would need less MIM but would move NTAIL further. Closing the window lifts NTAIL by 0.4 to 0.7 mV, and NTAIL then settles to
its operating point with the filter's 26 us time constant, about 0.5 MHz at tt, of which only the
first 0.2 us was simulated. The three MIMs add about 14700 um2, so the IP's MIM comes to about
190500 um2 against the kit's recommended 174800 um2 a chip (DRC rule MIM.gR), which the ring's own
172709 um2 and the buffers' MIMs already reached. vco_bias is not drawn, so no DRC has judged this.

The tail units' own noise is still not in the model. One 20u by 1u unit at 0.242 mA reads 7.77
pA/rtHz at 1 MHz (.noise of one unit on its own diode at tt, outside CI). Each core's units are
independent of the other cores', and one core moves the ring's frequency by about a quarter of what
all four do, so with the slope above this is about -135 dBc/Hz at tt in RANGE 1, BAND 1, a hand
estimate.

### Idle leakage into the filter

With fast transistors at 85 C, NTAIL sat 71.2 mV below IREF at 1.08 V and 70.4 mV at 1.32 V in the
enabled operating point, so each tail ran near 1.4 mA. From that point the lowest band swung 205 and
253 mV and no output switched rail to rail at VTUNE 0.6 or 1.1 V (steady bench, `signoff sim` at
fast with temp 85, commit 92166ea, extracted ring).

- Cause: between charges the clamp switches xcs sat with their drain on s2, which the tie held at
  NTAIL, so their off current, about 70 nA for 60u at 85 C, flowed through the filter resistor. A
  longer switch leaks more in this kit. Every other bench starts at enable, while the bypass still
  shorts the resistor, or at the locked fast corner, which is at -40 C.
- Fix: each clamp and copy switch is two in series, each twice as wide, so the pair keeps the old
  drop. Between charges the middle nodes s1b and s2b are tied to VDD, so the lower switches leak from
  VDD, and the upper switch, its gate about 0.5 V below NTAIL, passes nothing to s2. The ch driver is
  four times as strong for four times the switch gate, so ch still falls 0.14 ns after cb rises.
- .op of the whole VCO over tt, ss and ff, 1.08 and 1.32 V and -40, 27 and 85 C: NTAIL now sits
  0.6 mV above to 4.7 mV below IREF (20.1 mV at tt, 85 C, 1.08 V and 71.2 at ff before), and the
  filter's resistance seen from NTAIL stays 0.85 to 1.09 Mohm. The steady bench reads 4.72 and
  3.93 mV with both VTUNE points working and 443 and 481 mV of least swing. startup at slow reads
  89.35 ns and 373.9 mV (86.98 ns and 374.26 mV before).

Attempts that failed (transients from enable and .op sweeps of the whole VCO, scratch decks outside
CI):

- s2 tied to IREF in place of NTAIL. The leakage then came from the diode, but the clamp xmc, its
  gate on NTAIL and its source on IREF, bridged the filter resistor: 0.58 Mohm in all at slow and
  80 kohm at ff, 85 C, which would pass the reference's noise at 1 MHz.
- The middle node s2b tied to IREF through an NMOS on cb. Charging s2b at the end of the charge took
  IREF and NTAIL down by about 6 mV for tens of nanoseconds, and startup at slow took 91.7 ns (100.6
  with the old ch driver).
- s2b tied to IREF through 200 kohm of rppd. The resistor took about 2.8 uA from IREF during the
  charge (by hand), and IREF still sat 6 mV low 40 ns after enable: 93.5 ns at slow.
- Series switches of the old width, which double the drop. The charge ran slower (NTAIL 142 mV short
  at 20 ns at tt, against 85 mV), and startup at slow took 89.9 ns with the VDD ties; the twice-wide
  pair keeps the old charge (88 mV short at 20 ns).

### Operating points of the held decks

With the new bias, held operating points of the model bench's decks failed to converge at one corner
or another. Ties for the charge path's idle nodes (p1, s1, p2, s2), node shunts of 1, 10 and 30 pS,
more gmin steps, more source steps and more iterations each moved the failure to another point:
a cycle angle at fast in RANGE,BAND 01 (sign-off run of commit ec5091f), two tank-table ac points at
cold (commit 9a14809), a cycle angle at cold in RANGE,BAND 10 and 11 (commits c93acd8 and 2f50952).
The transient-op fallback reported NaN at every node.

The cause lies ahead of the shunts. From all-zero node voltages the diode-connected reference takes
IREF's 100 uA into a node that nothing else holds, the first Newton step lands where the transistor
models return NaN, and so every operating point of every held deck needed gmin stepping; the
failures were the points where gmin stepping failed as well. The bias alone shows NaN in its first
Newton iterations, and so does the diode xmd alone on a 100 uA source, which converges at once with
a nodeset on IREF (scratch decks at cold, outside CI). 1 Mohm behind NTAIL made the gmin steps
harder, since any gmin of 1 uS or more halves NTAIL and holds the tails off until the last steps.

A nodeset on NTAIL alone, at 0.55 V for every corner, mended the cold angle that had failed but
not a cycle angle at fast in RANGE,BAND 01, where NTAIL sits near 0.465 V; that angle converged with
the nodeset at its own corner's level, and then a tank deck's supply point at cold in RANGE,BAND 01
failed with NTAIL's own level (model bench runs outside CI). The held decks now start from every node
voltage of the tail deck's quiescent operating point as nodesets (octavco/model_decks.py). On the failing tank deck at cold, RANGE,BAND 01, the whole deck
then ran in 13.3 s of CPU against 262 s, with 7 gmin stepped points against 36, and its figures moved
by up to 0.6 % in the conductance of the table near its top and 0.004 % in capacitance, within the
solver's tolerances. The model bench on the present decks converged at tt, slow and fast with 486,
517 and 573 s of CPU a corner, about half of what it took before. One held angle at cold, RANGE,BAND
11 (5.89 rad) still failed from that start, and converged with 300 direct iterations in place of 100,
with a gmin factor of 3, with 10 pS on every node or with gmin at 1e-11 (scratch decks of that angle).
So a held deck that fails runs once more with 300 direct iterations; its first run's files stay
beside it as NAME.first.*, the bench says so on its error stream, and a second failure fails the
bench. In the sign-off run of commit 390c039 the model bench converged at every corner, with that
cold cycle deck on its second try (246 s of CPU in the failed first try, 13 s in the second), and
the model bench took 38.0 core-minutes over four corners against 106.5 in the run of commit ec5091f.

With the charge path's switches in series and their middle nodes on VDD (commit 4fff626), the
whole `.ci/run` of commit 69421b3 failed: at cold the tank deck of RANGE,BAND 11 failed its ac
point at the top of the table (offset 0.6 V) in four of its five tables, and at fast that of
RANGE,BAND 00 at VTUNE 1.1 V its point at offset 0.5 V, on both tries. On copies of those decks cut
after the failing point (scratch runs outside CI), the old bias converged, and so did the new bias
with the middle nodes' ties taken out, or with 10 pS on every node in place of 1 pS; 300 direct
iterations alone, or gmin at 1e-11, did not. The second try now adds 10 pS on every node to the
300 direct iterations. The two whole decks then converged (33 and 37 s of CPU), and the model
bench at cold and fast passed with one second try each (`signoff sim` on commit 4fff626 with this
change). The top point's conductance moved by 0.35 % and its capacitance by 0.004 % against the
old bias's. The failed first tries cost about 12 core-minutes at cold.
