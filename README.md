# Octa-phase LC VCO in IHP SG13G2

This is an octa-phase LC VCO for the sub-harmonic receiver of a wireless microcontroller. Four
identical NMOS LC cores form a ring, each coupled to the one before it through series coupling
devices, and eight self-biased buffers give outputs 45 degrees apart from 0.90 to 1.22 GHz in two
ranges. It runs from the 1.2 V supply (1.08 to 1.32 V) that the CPU and flash share, from -40 to
85 C. Every circuit is transistor level on the IHP SG13G2 kit, and the inductors are a lumped model
with Q = 10 at 1.1 GHz.

```
                VDD (centre taps)
     L_A          L_B          L_C          L_D        lumped inductors
      |            |            |            |
  +-[core A]--->[core B]--->[core C]--->[core D]--+
  |   tail         tail         tail         tail  |
  +-------------------- crossed <------------------+
  vco_bias: IREF 100 uA -> diode -> rppd/cmim filter -> four 2 mA tails, EN, start-up kick
  tank nodes -> 8 x vco_buffer -> OUT0..OUT7 (50 fF mixer gates)
  RANGE, BAND -> bank drivers -> 2Ca and Ca switches in every core
  VTUNE, VCOMP -> varactor wells in every core
```

## Results

Figures from the whole sign-off run of commit 88e4b14 (`.ci/run` on a clean clone), all on the
schematic at the worst corner. doc/results.md has every row with its range over the corners and the
tuning curves, and signoff/pending says why each open row is not met yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Low range, lowest frequency | at most 0.90 GHz | 0.867 GHz | fast | met |
| Low range, highest frequency | at least 1.07 GHz | 1.108 GHz | slow | met |
| High range, lowest frequency | at most 1.05 GHz | 0.935 GHz | fast | met |
| High range, highest frequency | at least 1.22 GHz | 1.247 GHz | slow | met |
| Overlap of the BAND sub-bands | at least 0 MHz | 175 MHz | slow | met |
| VCOMP setting | 0, 0.6 or 1.2 V | 0 V at every corner | | record |
| Phase steps under mismatch (8 samples) | at most 2 degrees | 2.26 degrees | cold, RANGE 0 | open |
| Tank swing, lowest band | at least 300 mV | 321 mV | slow | met |
| Enable to rail-to-rail outputs | at most 200 ns | 128 ns | slow | met |
| Pushing at mid-band | at most 25 MHz/V | 47.9 MHz/V | cold, RANGE 1, BAND 0 | open |
| Pushing, stretch | at most 10 MHz/V | 47.9 MHz/V | cold | stretch, missed |
| Supply current | at most 20 mA | 9.57 mA | tt | met |
| Working codes, typical and every corner | 4 | 4 | all | met |
| Buffer loop phase margin | at least 45 degrees | 87 degrees | cold | met |
| Phase noise at 1 MHz (model) | at most -118 dBc/Hz | | | model not built |
| Model against transistors | at most 1 % | | | model not built |
| Reverse start ends forward (own row) | 4 codes | 4 | tt, fast | met |
| Gate and drain-source voltage (own row) | at most 1.65 V | 1.28 V | fast | met |
| Pushing after a fast supply step (own row) | at most 25 MHz/V | 58.9 MHz/V | cold, RANGE 1, BAND 0 | open |

The verdict of that run was SIGNOFF OPEN: every failure is on signoff/pending. The layout of the
core is not drawn yet, so no row has been judged on an extracted netlist.

## Tuning

Each code tunes over 25 to 30 % with VTUNE, so the two BAND sub-bands of a range overlap by 175 MHz
or more, and KVCO averages 220 to 290 MHz/V over the VTUNE range. The table gives the frequency in
GHz at both VTUNE ends for the VCOMP value that the tuning bench chose, from the same run of commit
88e4b14 (schematic). The plan closes at every corner with VCOMP at 0 V. The tightest ends are the
top of the high range at slow (1.247 GHz against 1.22, 2.2 % of margin) and the bottom of the low
range at fast (0.867 GHz against 0.90, 3.7 %). VCOMP at 0.6 or 1.2 V lowers every code by 3 to 5 %,
which the tuning bench also runs and prints.

| RANGE, BAND | VTUNE | tt | slow | cold | fast |
|---|---|---|---|---|---|
| VCOMP | | 0 V | 0 V | 0 V | 0 V |
| 0, 0 | 0.1 V | 1.0685 | 1.0490 | 1.0713 | 1.0858 |
| 0, 0 | 1.1 V | 0.8516 | 0.8374 | 0.8372 | 0.8672 |
| 0, 1 | 0.1 V | 1.1231 | 1.1077 | 1.1335 | 1.1367 |
| 0, 1 | 1.1 V | 0.8859 | 0.8738 | 0.8732 | 0.8991 |
| 1, 0 | 0.1 V | 1.1839 | 1.1724 | 1.2010 | 1.1936 |
| 1, 0 | 1.1 V | 0.9245 | 0.9152 | 0.9142 | 0.9347 |
| 1, 1 | 0.1 V | 1.2553 | 1.2471 | 1.2800 | 1.2608 |
| 1, 1 | 1.1 V | 0.9677 | 0.9622 | 0.9605 | 0.9738 |

## Set-up

```
make signoff    # the whole sign-off: signoff run signoff/octavco.toml
make test       # the measurement tests (pytest)
```

`bash .ci/run` installs what the project uses (Python packages and make), runs `make test`, and
then runs `signoff run` whole on every configuration in signoff/. The project needs:

- `signoff`, the sign-off command on the machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending, which CI prints.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy and pytest (requirements.txt).

`make sim BENCH=octaphase CORNER=tt` runs one bench at one corner while designing, and
`make results` writes doc/results.md from the last whole run.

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
and C-. The rising edge of OUT(k+1) follows that of OUT(k) by an eighth of a period. VTUNE and
VCOMP reach the varactor wells through 56 and 105 kohm with 40 and 20 pF to VDD, so the tuning
port has a pole near 70 kHz that a PLL's loop filter must allow for.

## Design

Each core is a cross-coupled pair (48u) on a centre-tapped 9 nH inductor, with a series coupling
device five times wider (240u) between each switching device and the tail. The coupling devices
are driven by the previous core, so their current modulates the switching devices' current
instead of adding to the tank, and their flicker noise stays out of the tank. This follows the
reference paper on a multiband octa-phase LC VCO for SDR (sections II.1 and II.3). The ring closes
from D back to A with the pair crossed.

Each tank has a 2Ca bank (1.2 pF, for RANGE) and a Ca bank (0.6 pF, for BAND) behind NMOS switches
whose off terminals sit near VDD/2, a VTUNE varactor behind 18.8 pF and a VCOMP varactor behind 1.5
pF. The varactors are thin-oxide PMOS devices whose gates are held at ground through 105 kohm of
rppd, and whose wells follow VDD ripple through a MIM to VDD, so that gate and well move together.
About 10 to 15 ns after enable, vco_bias kicks core A and then core C a quarter period later, which
starts the ring in the forward order. The buffers are one inverter each, AC coupled through 600 fF
and biased at their own trip point by rhigh.

doc/design_review.rst keeps the review of the plan and doc/design_notes.md the failures met while
designing. signoff/pending lists every row that is not met and every part not built yet.

## Benches

All benches are ngspice decks run by `signoff` at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V,
85 C), cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), with the kit's worst-case passives at
slow and cold and best-case ones at fast. The supply has 0.2 ohm of source resistance, the
controls 1 kohm with 100 ps edges, IREF comes from a current source on VDD with 1 Mohm beside it,
and each output drives 50 fF. Frequency and phase come from the buffer outputs through the zero
crossing measurement in octavco/measure.py.

### Run time

One ngspice process runs on one thread. The wall time of each run below is from the same whole
run of commit 88e4b14 on an 8-core machine, where up to 12 ngspice processes shared the cores, so
a run alone is faster. The whole run, tests included, took 27 minutes and 187 core-minutes of user
time, which would take about 95 minutes on two cores.

| Bench | Runs a sign-off | Minutes a run | What a run holds |
|---|---|---|---|
| octaphase | 4 | 4.8 | four codes, 150 ns each from enable |
| tuning | 4 | 11.4 | three ngspice processes, one for each VCOMP value, with eight points of 48 ns each |
| phase | 64 | 1.2 | one mismatch sample, 65 ns from a kick |
| pushing | 16 | 2.1 | three supplies, 70 ns each |
| reverse | 2 | 3.7 | four codes, 110 ns each from enable |
| startup | 1 | 1.7 | 260 ns from enable |
| stress | 1 | 1.6 | 60 ns from a kick |
| buffer_loop | 4 | below 0.1 | two AC sweeps |
| fault short_tail | 1 | 1.2 | the startup bench on the patched copy |
