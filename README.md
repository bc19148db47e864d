# Octa-phase LC VCO in IHP SG13G2

This is an octa-phase LC VCO for the sub-harmonic receiver of a wireless microcontroller. Four
identical NMOS LC cores form a ring, each coupled to the one before it through series coupling
devices, and eight self-biased buffers give outputs 45 degrees apart from 0.90 to 1.22 GHz in two
ranges. It runs from the 1.2 V supply (1.08 to 1.32 V) that the CPU and flash share, from -40 to
85 C. Every circuit is transistor level on the IHP SG13G2 kit, the ring core is drawn and extracted,
and the inductors are a lumped model with Q = 10 at 1.1 GHz.

```
                VDD (centre taps)
     L_A          L_B          L_C          L_D        lumped inductors, outside the drawn core
      |            |            |            |
  +-[core A]--->[core B]--->[core C]--->[core D]--+
  |   tail         tail         tail         tail  |   vco_ring (drawn): cores, banks, varactors,
  +-------------------- crossed <------------------+   32 tail units of 0.25 mA
  vco_bias: IREF 100 uA -> diode -> rppd filter -> tails (1.25 to 2 mA a core by code), EN, kick
  tank nodes -> 8 x vco_buffer -> OUT0..OUT7 (50 fF mixer gates)
  RANGE, BAND -> bank drivers and tail unit decode -> 2Ca, Ca and tail switches in every core
  VTUNE, VCOMP -> varactor wells in every core
```

## Results

Figures from the whole sign-off run of commit 4ae12d3 (`.ci/run` on a clean clone), at the worst
corner. Every bench runs the drawn ring as its extraction, with the bias, buffers and inductors as
schematics (signoff's own table calls that "on the schematic", since not every cell is drawn).
doc/results.md has every row with its range over the corners, and signoff/pending says why each
open row is not met.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Low range, lowest frequency | at most 0.90 GHz | 0.894 GHz | fast | met |
| Low range, highest frequency | at least 1.07 GHz | 1.090 GHz | tt | met |
| High range, lowest frequency | at most 1.05 GHz | 0.961 GHz | slow | met |
| High range, highest frequency | at least 1.22 GHz | 1.238 GHz | fast | met |
| Overlap of the BAND sub-bands | at least 0 MHz | 126 MHz | slow | met |
| VCOMP setting | 0, 0.6 or 1.2 V | 0.6, 0, 0.6 and 1.2 V at tt, slow, cold and fast | | record |
| Phase steps under mismatch (8 samples) | at most 2 degrees | 1.855 degrees | cold, RANGE 1 | met |
| Phase steps of the drawn ring, no mismatch | at most 2 degrees | 0.425 degree | cold, RANGE 1 | met |
| Tank swing, lowest band | at least 300 mV | 468 mV | slow | met |
| Enable to rail-to-rail outputs | at most 200 ns | 77 ns | slow | met |
| Pushing at mid-band | at most 25 MHz/V | 20.9 MHz/V | cold, RANGE 0, BAND 0 | met |
| Pushing, stretch | at most 10 MHz/V | 20.9 MHz/V | cold | stretch, missed |
| Supply current | at most 20 mA | 9.83 mA | tt, lowest band | met |
| Working codes, typical and every corner | 4 | 4 | all | met |
| Buffer loop phase margin | at least 45 degrees | 87 degrees | cold | met |
| Phase noise at 1 MHz (model estimate) | at most -118 dBc/Hz | -118.05 dBc/Hz | slow, RANGE 1, BAND 1 | met, by 0.05 dB |
| Phase noise, stretch | at most -125 dBc/Hz | -118.05 dBc/Hz | slow | stretch, missed |
| Model against transistors, mid-band | at most 1 % | 0.67 % | slow, RANGE 1, BAND 1 | met |
| Reverse start ends forward (own row) | 4 codes | 4 | tt, fast | met |
| Gate and drain-source voltage (own row) | at most 1.65 V | 1.36 V | fast | met |
| Pushing after a fast supply step (own row) | at most 25 MHz/V | 32.3 MHz/V | cold, RANGE 0, BAND 0 | open |

The verdicts were SIGNOFF OPEN for signoff/octavco.toml, where every failure is on signoff/pending,
and SIGNOFF PASS for signoff/vco_ring.toml (DRC, LVS, extraction, the ring row and the planted
layout fault). All three planted faults were caught. vco_ring covers 0.474 mm2.

Every row above is judged on the kit's quasi-static MOS models. With the kit's NQS model
(rfmode=1) on its 40 varactors, the extracted ring does not oscillate at tt in the lowest code,
because each 42u/2u VTUNE unit has a Q of about 1.5 at 1 GHz (`make varactor-q`, and one transient
run by hand). The tank must be planned again around varactors that keep their Q at 1 GHz before
these figures can stand for silicon. doc/design_notes.md (Varactor loss outside the quasi-static
model) gives the figures, and signoff/pending lists it as tank:varactor_nqs.

## Set-up

```
make signoff    # the whole sign-off: make layout, then signoff run on every configuration
make test       # the measurement, bench, budget and layout-script tests (pytest)
```

`bash .ci/run` installs what the project uses (make and the Python packages), checks that the
machine's tools are there, runs `make test`, draws and extracts the ring with `make layout`, and
then runs `signoff run` whole on every configuration in signoff/. The project needs:

- `signoff`, the sign-off command on the machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending, which CI prints.
- ngspice 45 with the kit's OSDI models, KLayout, Magic and Netgen.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy and pytest (requirements.txt).

`make sim BENCH=octaphase CORNER=tt` runs one bench at one corner while designing. `make layout`
draws build/gds/vco_ring.gds and writes the extracted netlist that every bench simulates,
`make picture` redraws doc/vco_ring.png, `make phase-budget` builds the phase error budget,
`make crossings` runs the crossings of doc/crossings.md, `make results` writes doc/results.md
from the last whole run, and `make datasheet` redraws the curves of doc/datasheet.md from it.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | shared with the CPU and flash |
| VSS | ground | 0 V | |
| EN | input | CMOS | 1 starts the tails, the buffers and the start-up kick |
| RANGE | input | CMOS | 1 selects the high range (2Ca switched out) |
| BAND | input | CMOS | 1 selects the upper half of the range (Ca switched out) |
| VTUNE | input | 0.1 to 1.1 V | channel tuning, frequency falls as VTUNE rises |
| VCOMP | input | 0, 0.6 or 1.2 V | process trim, one value per die |
| IREF | input | 100 uA into the pin | tail reference |
| OUT0 to OUT7 | output | CMOS | phase k times 45 degrees, each drives a 50 fF mixer gate |

OUT0 is the buffered D-, OUT1 to OUT3 are A+, B+ and C+, OUT4 is D+, and OUT5 to OUT7 are A-, B-
and C-. The rising edge of OUT(k+1) follows that of OUT(k) by an eighth of a period. VTUNE reaches
the varactor wells through 56 kohm with 40 pF to VDD, so the tuning port has a pole near 70 kHz
that a PLL's loop filter must allow for. VCOMP feeds a 64 kohm and 105 kohm divider (7 uA at
1.2 V) with 20 pF to VDD.

## Tail current

The tail follows the code, so that every code stays current limited at 1.08 V. The specification
asks for a 2 mA tail per core. We keep 2 mA only in the lowest band, which needs it for its swing at
the slow corner, because with 2 mA the upper codes were voltage limited and their swing followed
VDD, which gave 47.9 MHz/V of pushing at cold (doc/design_review.rst, case 11). Each core's tail is
eight units of 0.25 mA, and vco_bias switches three of them with RANGE and BAND.

| RANGE | BAND | Units on a core | Tail a core | Four tails |
|---|---|---|---|---|
| 0 | 0 | 8 | 2.0 mA | 8.0 mA |
| 0 | 1 | 7 | 1.75 mA | 7.0 mA |
| 1 | 0 | 6 | 1.5 mA | 6.0 mA |
| 1 | 1 | 5 | 1.25 mA | 5.0 mA |

## Design

Each core is a cross-coupled pair (80u a side, as four units) on a centre-tapped 9 nH inductor, with
a series coupling device five times wider (400u) between each switching device and the tail. The
coupling devices are driven by the previous core, so their current modulates the switching
devices' current instead of adding to the tank, and their flicker noise stays out of the tank. This
follows the reference paper on a multiband octa-phase LC VCO for SDR (sections II.1 and II.3). The
ring closes from D back to A with the pair crossed.

Each tank has a 2Ca bank (1.25 pF, for RANGE) and a Ca bank (0.6 pF, for BAND) behind NMOS switches
whose off terminals sit near VDD/2, 0.62 pF a side of fixed MIM, a VTUNE varactor behind 14.4 pF
and a VCOMP varactor behind 1.0 pF. One Ca step moves K = 1/f^2 by 0.08 to 0.09 (1/GHz^2), and
VTUNE covers about 0.36 in K in the lowest band (tuning bench at tt in the sign-off run of commit
bb4c153, extracted ring). The varactors are thin-oxide PMOS devices whose gates
are held at ground through 105 kohm of rppd, and whose wells follow VDD ripple through a MIM to
VDD, so that gate and well move together. About 10 to 15 ns after enable, vco_bias kicks core A and
then core C a quarter period later, which starts the ring in the forward order. The buffers are
one inverter each, AC coupled through 600 fF and biased at their own trip point by rhigh.

doc/design_review.rst keeps the review of the plan and of the first cut, doc/design_notes.md the
failures met while designing and the phase error budget, doc/crossings.md the crossing runs, and
doc/layout.md the drawn ring. signoff/pending lists every row that is not met and every part not
built yet.

## Layout

![vco_ring](doc/vco_ring.png)

vco_ring is drawn by layout/vco_ring.py from the kit's PCells: the four cores 2 by 2 with ring links
of equal length, common-centroid pairs with end dummies, the 32 tail units as one common-centroid
row in the centre, and the tank pins on the outer edge for the lumped inductors. It measures
766.7 by 618.0 um (0.474 mm2, signoff's vco_ring.area_um2), most of it MIM. In the sign-off run of
commit bb4c153, DRC found no error, LVS matched 272 devices and 22 ports, and Magic extracted
10.6 pF of wiring. Magic writes a device a finger, so `make layout` merges each
unit's fingers back into one device (164 devices), which is the netlist that every bench runs. The
bias, the buffers and the inductors are not drawn, and run as their schematics.

## Tuning

Each code tunes over 18 to 26 % with VTUNE, the two BAND sub-bands of a range overlap by
125 MHz or more, and the tuning bench picks the VCOMP value with the widest margin to the range ends
at each corner, from the four points where the ranges end (each range's BAND 0 code at VTUNE 1.1 V
and its BAND 1 code at 0.1 V). The table gives the frequency in GHz at both VTUNE ends for that
VCOMP, and KVCO at VTUNE 0.6 V from the points at 0.55 and 0.65 V, from the same run of commit bb4c153 (extracted
ring). The tightest ends are the bottom of the low range at fast (0.894 GHz against 0.90, 0.7 %)
and the top of the high range at fast (1.238 GHz against 1.22, 1.5 %). At cold the varactor's C-V
step sits near VTUNE 0.6 V, so KVCO there is two to three times that of the other corners. The
tuning is far from linear at every corner. Most of it happens below VTUNE 0.55 V, and above
0.65 V the slope falls to tens of MHz/V (doc/datasheet.md, same run), which a PLL's loop design
must allow for.

| RANGE, BAND | VTUNE | tt | slow | cold | fast |
|---|---|---|---|---|---|
| VCOMP | | 0.6 V | 0 V | 0.6 V | 1.2 V |
| 0, 0 | 0.1 V | 1.0404 | 1.0375 | 1.0445 | 1.0482 |
| 0, 0 | 1.1 V | 0.8826 | 0.8787 | 0.8746 | 0.8939 |
| 0, 1 | 0.1 V | 1.0903 | 1.0926 | 1.1003 | 1.0938 |
| 0, 1 | 1.1 V | 0.9113 | 0.9117 | 0.9065 | 0.9195 |
| 1, 0 | 0.1 V | 1.1668 | 1.1763 | 1.1856 | 1.1636 |
| 1, 0 | 1.1 V | 0.9549 | 0.9614 | 0.9542 | 0.9587 |
| 1, 1 | 0.1 V | 1.2497 | 1.2683 | 1.2795 | 1.2383 |
| 1, 1 | 1.1 V | 0.9965 | 1.0105 | 1.0013 | 0.9953 |

| RANGE, BAND | KVCO at 0.6 V, tt | slow | cold | fast |
|---|---|---|---|---|
| 0, 0 | 146 MHz/V | 147 MHz/V | 367 MHz/V | 114 MHz/V |
| 0, 1 | 145 MHz/V | 156 MHz/V | 397 MHz/V | 105 MHz/V |
| 1, 0 | 161 MHz/V | 183 MHz/V | 475 MHz/V | 110 MHz/V |
| 1, 1 | 165 MHz/V | 206 MHz/V | 545 MHz/V | 106 MHz/V |

## Benches

All benches are ngspice decks run by `signoff` at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V,
85 C), cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), with the kit's worst-case passives at
slow and cold and best-case ones at fast. The supply has 0.2 ohm of source resistance, the
controls 1 kohm with 100 ps edges, IREF comes from a current source on VDD with 1 Mohm beside it,
and each output drives 50 fF. Frequency and phase come from the buffer outputs through the zero
crossing measurement in octavco/measure.py, whose tests read the records in tests/cases.

| Bench | What it runs | Rows |
|---|---|---|
| octaphase | every code from enable, VTUNE 0.6 V | function_typical, function, supply_current |
| tuning | the four range ends for each VCOMP, then at the chosen VCOMP the other VTUNE ends and 0.55 and 0.65 V | the range rows, band_overlap, vcomp_setting |
| model | .op and .ac of the tanks at equal levels, .op, .ac and .noise of all four tanks held through 16 angles of one cycle, the Python model, and a 36 ns transient at VTUNE 0.6 V in every code | phase_noise, model_agreement |
| phase | VTUNE 0.6 V, BAND 1, each range, eight fixed-seed mismatch samples | phase_spacing |
| startup | slow, RANGE 0, BAND 0, VTUNE 1.1 V, VCOMP 1.2 V, from enable | tank_swing, startup_time |
| pushing | VDD - 25 mV, + 25 mV, and a 50 mV step, each code | pushing, pushing_stretch, ripple_pushing |
| buffer_loop | one buffer, loop gain from two AC runs | buffer_stability |
| reverse | every code from enable after a reverse-order kick, tt and fast | reverse_start |
| stress | every code at fast, VTUNE 0.1 V | terminal_voltage |
| ring | the whole VCO with the drawn ring, no mismatch, VTUNE 0.6 V, BAND 1 | ring_phase_spacing (signoff/vco_ring.toml) |

The planted faults are tail_decode (the tail decode wired to the bank switch lines, caught on
tank_swing), gate_resistor (the varactor gate resistors drawn 2.2 um long instead of 200 um, caught
on phase_noise, which read -116.40 dBc/Hz at slow) and switch_side (one switching unit's source
drawn to the wrong side of its pair, caught by LVS).

### Run time

One ngspice process runs on one thread. The table gives the CPU (user time, from GNU time) of
`signoff sim CONFIG BENCH --corner C`, run alone at one corner on commit c9eeb74 with the extracted
ring, which also counts signoff's own work and its capacitance extraction of vco_ring, and the runs
that the whole sign-off makes of each bench. The corners differ: a tuning run took 9.1
core-minutes at tt and 10.5 at fast. The benches at the other corners were not timed alone.

| Bench | Runs a sign-off | Timed at | Core-minutes there | What a run holds |
|---|---|---|---|---|
| tuning | 4 | tt, fast | 9.1 and 10.5 a run | the four range ends at each VCOMP value (three processes), then twelve points at the chosen one (four processes), 36 ns each from a kick |
| phase | 64 | tt | 7.0 for 16 runs | one mismatch sample, 50 ns from a kick |
| pushing | 16 | cold | 8.7 for 4 runs | three supplies, 58 ns each from a kick, at reltol 1e-4 |
| octaphase | 4 | tt | 4.6 | four codes, 150 ns each from enable |
| reverse | 2 | tt | 3.4 | four codes, 110 ns each from enable |
| stress | 1 | fast | 3.3 | four codes, 42 ns each from a kick |
| startup | 1 | slow | 2.1 | 260 ns from enable |
| buffer_loop | 4 | tt | below 0.1 | two AC sweeps |
| ring (vco_ring) | 6 | tt | 1.0 for 2 runs | 50 ns from a kick, no mismatch |
| model | 4 | slow | 7.2 (commit ce12401) | five points: C-V tables, a 16-angle held cycle with .noise, up to nine processes; four 36 ns transients |
| fault tail_decode | 1 | | | the startup bench on the patched copy |
| fault gate_resistor | 4 | | | the layout rebuilt and the model bench on the patched copy |

The whole `.ci/run` of commit bb4c153 on a clean clone took 21.7 minutes on eight cores and 144
core-minutes of user time (GNU time), of which signoff's spec check of signoff/octavco.toml took
18.7 minutes. With the model bench added, the run of commit 88202e1 took 25.0 minutes and 169
core-minutes, and the spec check 22.0 minutes. The model bench runs once a corner, with up to nine
ngspice processes, in about 2 minutes at each corner alone (`signoff sim`, commit 43f5e6f, 4.2 to
8.9 core-minutes). doc/design_notes.md (Sign-off over its 30 minutes) gives the trials that shortened
these runs and what each moved.

The run of commit 75c9e35, with the held cycle in the model bench and the planted fault
gate_resistor, took 35.4 minutes on eight cores and 253 core-minutes, over the 30 minutes that CI
aims at. Its spec check of signoff/octavco.toml took 29.1 minutes and its faults 4.6. With the
model bench held to four processes at a time, the run of commit 4ae12d3 took 33.4 minutes and 236
core-minutes, the spec check 27.3 minutes and the faults 4.4, still over 30. With eight
ngspice processes at once each run is several times slower than alone (a held cycle took about
30 s alone and 3.5 minutes in the sign-off), so the core-minutes of a whole run are larger than the
sum of this table.
