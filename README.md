# Octa-phase LC VCO in IHP SG13G2

This is an octa-phase LC VCO for the sub-harmonic receiver of a wireless microcontroller. Four
identical NMOS LC cores form a ring, each coupled to the one before it through series coupling
devices, and eight self-biased buffers give outputs 45 degrees apart from 0.90 to 1.22 GHz in two
ranges. It runs from the 1.2 V supply (1.08 to 1.32 V) that the CPU and flash share, from -40 to
85 C. Every circuit is transistor level on the IHP SG13G2 kit, the ring core is drawn and extracted,
and the inductors are a lumped model with Q = 10 at 1.1 GHz. The varactors are short-channel PMOS
units simulated with the kit's NQS model (rfmode=1) in every bench, so their loss at 1 GHz is in
every figure below.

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
  VTUNE, VCOMP -> varactor wells (20 NQS units a tank side in each varactor) in every core
```

## Results

Figures from the whole sign-off run of commit 0a47d2c (`.ci/run` on a clean clone, with an empty
HOME), at the worst corner. Every bench runs the drawn ring as its extraction, with the varactor
units on the kit's NQS model and the bias, buffers and inductors as schematics (signoff's own table
calls that "on the schematic", since not every cell is drawn). doc/results.md has every row with its
range over the corners and the tuning table, and signoff/pending says why each open row is not met.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Low range, lowest frequency | at most 0.90 GHz | 0.8861 GHz | fast | met |
| Low range, highest frequency | at least 1.07 GHz | 1.0749 GHz | slow | met |
| High range, lowest frequency | at most 1.05 GHz | 0.9840 GHz | fast | met |
| High range, highest frequency | at least 1.22 GHz | 1.3196 GHz | fast | met |
| Overlap of the BAND sub-bands | at least 0 MHz | 40.3 MHz | slow | met |
| VCOMP setting | 0, 0.6 or 1.2 V | 0, 0, 0 and 1.2 V at tt, slow, cold and fast | | record |
| Phase steps under mismatch (16 samples a corner) | at most 2 degrees | 3.324 degrees, 18 of 64 samples above 2 | slow, RANGE 1 | missed, open |
| Phase steps of the drawn ring, no mismatch (1) | at most 2 degrees | 0.495 degree | cold, RANGE 1 | met |
| Tank swing, lowest band | at least 300 mV | 373.9 mV | slow | met |
| Enable to rail-to-rail outputs | at most 200 ns | 89.4 ns | slow | met |
| Pushing at mid-band (VTUNE 0.6 V) | at most 25 MHz/V | 10.21 MHz/V | cold, RANGE 0, BAND 0 | met |
| Pushing, stretch | at most 10 MHz/V | 10.21 MHz/V | cold, RANGE 0, BAND 0 | stretch, missed |
| Supply current | at most 20 mA | 10.73 mA | tt, lowest band | met |
| Working codes, typical and every corner | 4 | 4 | all | met |
| Buffer loop phase margin | at least 45 degrees | 101.8 degrees | cold | met |
| Phase noise at 1 MHz (model estimate) | at most -118 dBc/Hz | -124.63 dBc/Hz | cold, RANGE 1, BAND 1 | met |
| Phase noise, stretch | at most -125 dBc/Hz | -124.63 dBc/Hz | cold, RANGE 1, BAND 1 | stretch, missed |
| Model against transistors, mid-band | at most 1 % | 0.851 % | slow, RANGE 1, BAND 1 | met |
| Reverse-order kick at start-up ends forward (own row) | 4 codes | 4 | tt, fast | met |
| NTAIL below IREF long after enable, fast transistors at 85 C, 1.08 and 1.32 V (own row) | at most 5 mV | 4.72 mV | fast, 85 C, 1.08 V | met |
| VTUNE points (0.6, 1.1 V) with eight rail-to-rail outputs in order there (own row) | 2 | 2 | fast, 85 C, 1.08 and 1.32 V | met |
| Gate-source, gate-drain and drain-source voltage of M1 to M4, the bank switches and the varactors (own row) | at most 1.65 V | 1.339 V | fast | met |
| Pushing after a fast supply step (own row) | at most 25 MHz/V | 11.39 MHz/V | cold, RANGE 0, BAND 0 | met |
| Gate resistors' FM noise at 1 MHz, model (own row) | at most -135 dBc/Hz | -137.89 dBc/Hz | cold, RANGE 1, BAND 1 | met |
| Tail bias FM noise at 1 MHz, model (own row) | at most -128 dBc/Hz | -129.31 dBc/Hz | cold, RANGE 1, BAND 1 | met |
| Least varactor Q at 1 GHz, NQS model (own row) | at least 20 | 21.52 | fast | met |

(1) From the run of signoff/vco_ring.toml in the same `.ci/run`.

In that run the verdicts were SIGNOFF PASS for signoff/vco_ring.toml (DRC, LVS, extraction, the
ring row and the planted layout fault) and SIGNOFF OPEN for signoff/octavco.toml, so `.ci/run`
passed. Its spec check was open only on phase_spacing, which misses at slow and cold in RANGE 1 and
stands in signoff/pending. Its faults check was open only on gate_resistor, whose 4.6 kohm gate resistors
bring the phase noise to -120.77 dBc/Hz at cold (the fault's own model bench logs in that run),
within the binding -118, and which stands in signoff/pending as a listed miss. The same patch,
judged as gate_resistor_fm on the gate FM noise row, was caught (-122.90 dBc/Hz against -135), and so were
tail_decode, varactor_length and the layout fault switch_side. vco_ring covers 0.734 mm2. The whole
`.ci/run` took 75.5 minutes on eight cores and 533 core-minutes, over the 210 core-minutes that 30
minutes hold (Run time, below). The same startup deck on the circuits of commit 41986ad took 286 s
of user time on this machine while that run's faults ran, against the 150 s priced in the run-time
table, so most of the rise is the machine's.

## Set-up

```
make signoff    # the whole sign-off: make layout, then signoff run on every configuration
make test       # the measurement, bench, model and layout-script tests (pytest)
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
`make crossings` runs the crossings of doc/crossings.md, `make varactor-q` reads single varactor
units at 1 GHz, `make noise-check` compares the model's white phase noise with a 1 us transient
that has seeded noise in its tanks, `make results` writes doc/results.md from the last whole run,
and `make datasheet` redraws the curves of doc/datasheet.md from it.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | shared with the CPU and flash |
| VSS | ground | 0 V | |
| EN | input | CMOS | 1 starts the tails, the buffers and the start-up kick. EN must stay low for at least 1 us before it rises again. |
| RANGE | input | CMOS | 1 selects the high range (2Ca switched out) |
| BAND | input | CMOS | 1 selects the upper half of the range (Ca switched out) |
| VTUNE | input | 0.1 to 1.1 V | channel tuning, frequency falls as VTUNE rises |
| VCOMP | input | 0, 0.6 or 1.2 V | process trim, one value per die |
| IREF | input | 100 uA into the pin | tail reference |
| OUT0 to OUT7 | output | CMOS | phase k times 45 degrees, each drives a 50 fF mixer gate |

OUT0 is the buffered D-, OUT1 to OUT3 are A+, B+ and C+, OUT4 is D+, and OUT5 to OUT7 are A-, B-
and C-. The rising edge of OUT(k+1) follows that of OUT(k) by an eighth of a period. VCOMP feeds a
64 kohm and 105 kohm divider (7 uA at 1.2 V) with 20 pF to VDD.

VTUNE reaches the varactor wells through 257 kohm, with 40 pF of MIM to VDD and about 25 pF of
varactor and coupling MIM in series at the wells, and the varactor gates are held at VSS through
420 kohm each. Both time constants are about 10 to 17 us (by hand from the schematic's values), so
a VTUNE step settles to 1 % in about 80 us, and the tuning port has a pole near 9 kHz that a PLL's
loop filter must allow for. The large resistors keep their FM noise low. The model bench prints it
as fm_gate_dbc, and the row gate_fm_noise holds it at -135 dBc/Hz at 1 MHz. In the sign-off run of
commit 31cef53 it read at most -137.86 dBc/Hz, at cold in the top code, where the model's KVCO at
VTUNE 0.6 V is 471 MHz/V. At the largest KVCO of the tuning bench, 557.5 MHz/V at VTUNE 0.4 V at
slow, it scales to about -136.5 dBc/Hz by hand, and the well resistor adds about -143 dBc/Hz by
hand, which the model leaves out. The gate and well time constants are matched, so
that supply ripple moves a varactor's gate and well alike.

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

Each tank has a 2Ca bank (1.74 pF, for RANGE) and a Ca bank (1.18 pF, for BAND) behind NMOS
switches whose off terminals sit near VDD/2, a VTUNE varactor behind 21.6 pF of MIM and a VCOMP
varactor behind 0.4 pF. Each varactor is 20 separate instances of one unit, an lv PMOS of 80u by
0.24u in 16 fingers with rfmode=1, since the kit's RF card adds its parasitic resistances once an
instance. The unit's least Q at 1 GHz over VTUNE 0.1 to 1.1 V is 21.5 to 22.6 over the corners
(varactor_q row, NQS model, sign-off run of commit 390c039). The coupling MIM is as large as the kit's recommended MIM area a chip allows
(rule MIM.gR), and there is no fixed MIM. The varactor gates are held at ground through rppd
chains, and the wells follow VDD ripple through a MIM to VDD, so that gate and well move together.
doc/design_notes.md (Tank planned on quasi-static varactors, Varactors of short units) tells why
the first tank was planned again. The tails copy the 100 uA reference through a 1 Mohm rppd with
22 pF of cap_cmim on NTAIL, a pole near 6 kHz, so the reference side's noise at 1 MHz does not reach
them. A matched copy of the reference charges NTAIL for 11 to 19 ns from the kick's edge, and the
filter resistor stays shorted until 0.33 to 0.53 us after enable (transients of the schematic bias
with the extracted ring, outside CI; doc/design_notes.md, Filter and its charge at enable). Both run
again only after EN has been low for at least 1 us. After a shorter low time NTAIL comes back through
the filter resistor alone, and the ring may not start for tens of microseconds. Each switch
of the copy and of its clamp is two in series whose middle node sits on VDD between charges, so their
leakage does not flow through the filter resistor, and with EN high NTAIL sits 0.6 mV above to 4.7 mV
below IREF over tt, ss and ff, 1.08 to 1.32 V and -40 to 85 C (.op of the whole VCO with the extracted ring, outside CI;
doc/design_notes.md, Idle leakage into the filter). With this MIM the IP holds about
190500 um2 of MIM, above the kit's recommended 174800 um2 a chip (rule MIM.gR), and vco_bias is not
drawn, so no DRC has judged it. About 10 to 15 ns after enable, vco_bias kicks core A and
then core C a quarter period later, which starts the ring in the forward order. At cold the kick
does not fire (KC stays low), and the forward order comes from the ring itself, which grows faster
in that order. The buffers are
one inverter each, AC coupled through 400 fF and biased at their own trip point by rhigh. Each
side of the inverter is six units of 0.18u length, 1.9 times the first cut's gate area, for delay
matching. Their coupling divider is 0.72 to 0.76, below the 0.9 that the plan asked for, since a
larger MIM loads the tank and barely helps the matching, and the outputs still switch rail to rail
with 123 mV at the gate at slow in the lowest band (doc/design_notes.md, Phase error budget on the
NQS tank).

doc/design_review.rst keeps the review of the plan and of the first cut, doc/design_notes.md the
failures met while designing and the phase error budget, doc/crossings.md the crossing runs, and
doc/layout.md the drawn ring. signoff/pending lists every row that is not met and every part not
built yet.

## Layout

![vco_ring](doc/vco_ring.png)

vco_ring is drawn by layout/vco_ring.py from the kit's PCells: the four cores 2 by 2 with ring links
of equal length, common-centroid pairs with end dummies, each varactor's 20 units in rows that
share one centroid with the other side's, the VTUNE coupling MIMs as a frame round each core, the
32 tail units as one common-centroid row in the centre, and the tank pins on the outer edge for the
lumped inductors. It measures 901.5 by 814.0 um (0.734 mm2, signoff's vco_ring.area_um2 in the run
of commit 31cef53), most of it MIM, which holds 172709 um2 against the kit's recommended 174800 um2
a chip. The varactor gate nets run on short Metal5 spines beside the MIM columns, which keeps each
VTUNE gate net near 370 fF (doc/design_notes.md, Gate nets drawn again). In the run of
signoff/vco_ring.toml of commit 31cef53, DRC found no error (MIM.gR included) and LVS matched 597
devices and 22 ports. Magic writes a device a finger, so `make layout` merges each unit's fingers
back into the schematic's units, with rfmode=1 on the 320 varactor units, which signoff/vco_ring.toml
runs. It also writes the same netlist with each varactor's 20 units as one instance with m=20,
which every bench of signoff/octavco.toml runs, since that is the same circuit without mismatch.
The phase bench, the only one with mismatch samples, writes the units out again, because the kit
draws a length offset once an instance whatever its m. The
bias, the buffers and the inductors are not drawn, and run as their schematics. doc/layout.md
describes the floorplan.

## Tuning

Each code tunes over 14 to 23 % with VTUNE, and the tuning bench picks VCOMP at each corner from
the range ends: it starts at 0.6 V and moves to the side that the tighter end asks for. The table
gives, at that VCOMP, KVCO at VTUNE 0.2 to 1.0 V from the grid points 0.1 V either side, and the
frequency in GHz at both VTUNE ends, from the tuning bench of the sign-off run of commit 0a47d2c (extracted ring). The
inversion-mode varactor puts its whole step between VTUNE 0.25 and 0.6 V, so KVCO peaks near 0.4 V
and falls to a few MHz/V at 1.0 V, a change of about 50 to 1 in every code. A PLL's loop design
must allow for it, and the usable tuning ends near VTUNE 0.8 V. Every range row holds at every
corner. The tightest are the low range's top at slow, 0.46 % above 1.07 GHz, and the lowest code's
bottom at fast, 1.5 % below 0.90 GHz.

| RANGE, BAND | VTUNE | tt | slow | cold | fast |
|---|---|---|---|---|---|
| VCOMP | | 0 V | 0 V | 0 V | 1.2 V |
| 0, 0 | KVCO at 0.2 V, MHz/V | 147.5 | 124.2 | 66.9 | 163.6 |
| 0, 0 | KVCO at 0.4 V, MHz/V | 278.8 | 280.1 | 248.3 | 272.4 |
| 0, 0 | KVCO at 0.6 V, MHz/V | 144.6 | 130.8 | 246.0 | 153.9 |
| 0, 0 | KVCO at 0.8 V, MHz/V | 23.7 | 26.8 | 30.1 | 19.1 |
| 0, 0 | KVCO at 1 V, MHz/V | 5.6 | 7.3 | 4.7 | 3.3 |
| 0, 1 | KVCO at 0.2 V, MHz/V | 193.6 | 174.2 | 109.7 | 206.5 |
| 0, 1 | KVCO at 0.4 V, MHz/V | 336.0 | 340.1 | 299.6 | 330.1 |
| 0, 1 | KVCO at 0.6 V, MHz/V | 184.9 | 175.3 | 310.5 | 189.2 |
| 0, 1 | KVCO at 0.8 V, MHz/V | 29.8 | 34.5 | 39.7 | 23.3 |
| 0, 1 | KVCO at 1 V, MHz/V | 7.0 | 9.4 | 6.1 | 4.0 |
| 1, 0 | KVCO at 0.2 V, MHz/V | 232.1 | 208.6 | 120.5 | 247.5 |
| 1, 0 | KVCO at 0.4 V, MHz/V | 416.5 | 421.6 | 378.0 | 409.4 |
| 1, 0 | KVCO at 0.6 V, MHz/V | 198.8 | 192.9 | 357.2 | 199.4 |
| 1, 0 | KVCO at 0.8 V, MHz/V | 32.6 | 38.6 | 43.2 | 24.6 |
| 1, 0 | KVCO at 1 V, MHz/V | 7.7 | 10.7 | 6.8 | 4.2 |
| 1, 1 | KVCO at 0.2 V, MHz/V | 345.0 | 329.1 | 240.9 | 351.5 |
| 1, 1 | KVCO at 0.4 V, MHz/V | 565.9 | 560.3 | 511.4 | 551.8 |
| 1, 1 | KVCO at 0.6 V, MHz/V | 289.1 | 299.3 | 518.8 | 275.9 |
| 1, 1 | KVCO at 0.8 V, MHz/V | 45.0 | 56.3 | 65.5 | 32.6 |
| 1, 1 | KVCO at 1 V, MHz/V | 10.5 | 15.2 | 10.0 | 5.6 |
| 0, 0 | 0.1 V | 0.9913 | 0.9685 | 0.9744 | 1.0086 |
| 0, 0 | 1.1 V | 0.8713 | 0.8547 | 0.8552 | 0.8861 |
| 0, 1 | 0.1 V | 1.0891 | 1.0749 | 1.0808 | 1.0974 |
| 0, 1 | 1.1 V | 0.9388 | 0.9282 | 0.9277 | 0.9468 |
| 1, 0 | 0.1 V | 1.1579 | 1.1482 | 1.1537 | 1.1611 |
| 1, 0 | 1.1 V | 0.9804 | 0.9737 | 0.9726 | 0.9840 |
| 1, 1 | 0.1 V | 1.3373 | 1.3450 | 1.3574 | 1.3196 |
| 1, 1 | 1.1 V | 1.0862 | 1.0929 | 1.0881 | 1.0761 |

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
| tuning | the range ends at VCOMP 0.6 V and then on the side that the worst end asks for, then VTUNE 0.1 to 1.1 V in 0.2 V steps at the chosen VCOMP, 24 ns each from a kick | the range rows, band_overlap, vcomp_setting, and KVCO at 0.2 to 1.0 V (record) |
| model | .op and .ac of the tanks at equal levels, .op, .ac and .noise of all four tanks held through 16 angles of one cycle, each held point started from the quiescent operating point, .noise of NTAIL and two 24 ns transients at IREF -+ 5 uA, the Python model, and a 24 ns transient of the extracted ring at VTUNE 0.6 V in every code | phase_noise, model_agreement, gate_fm_noise, bias_fm_noise |
| phase | VTUNE 0.6 V, BAND 1, each range, eight fixed-seed mismatch samples, each varactor unit an instance of its own | phase_spacing |
| startup | slow, RANGE 0, BAND 0, VTUNE 1.1 V, VCOMP 1.2 V, from enable | tank_swing, startup_time |
| pushing | VDD - 25 mV, + 25 mV, and a 50 mV step, each code | pushing, pushing_stretch, ripple_pushing |
| buffer_loop | one buffer, loop gain from two AC runs | buffer_stability |
| reverse | every code from enable after a reverse-order kick, tt and fast | reverse_start |
| stress | every code at fast, VTUNE 0.1 V | terminal_voltage |
| steady | fast transistors at 85 C, 1.08 and 1.32 V, RANGE 0, BAND 0, VCOMP 1.2 V, from the operating point with EN high: NTAIL against IREF there, then VTUNE 0.6 and 1.1 V, 60 ns each from a forward-order kick | hot_ntail_offset, hot_steady_function |
| varactor_q | the ring's own varactor unit, .ac at 1 GHz over VTUNE 0.1 to 1.1 V | varactor_q |
| ring | the whole VCO with the drawn ring, no mismatch, VTUNE 0.6 V, BAND 1 | ring_phase_spacing (signoff/vco_ring.toml) |

The planted faults are tail_decode (the tail decode wired to the bank switch lines, judged on
tank_swing), gate_resistor and gate_resistor_fm (the varactor gate resistor segments drawn 2.2 um
long instead of 200 um, judged on phase_noise and on gate_fm_noise), varactor_length (the VTUNE
units back at the first tank's 2 um length, judged on varactor_q) and switch_side (one switching
unit's source drawn to the wrong side of its pair, judged by LVS). In the run of commit 31cef53
every one was caught except gate_resistor, which is a listed miss (Results, above).

### Run time

One ngspice process runs on one thread. The table prices every bench of the whole sign-off in
core-minutes, for the `.ci/run` of commit 0a47d2c on this machine and, beside it, for the circuits
of commit ac24df6 on the machine of the earlier runs. In the run of commit 0a47d2c the command
benches (tuning, model, phase) and the faults' command benches are their decks' own CPU files; a
deck bench is the time from signoff writing its run.sp to the last write of its run.log, summed over
its runs, which is wall time on one thread and so an upper bound of its CPU time. The earlier
column took the command benches and faults from the CPU files of the `.ci/run` of commit ac24df6,
and the deck benches from `signoff sim` with GNU time outside CI (steady: `signoff sim` at fast with
temp 85 on this machine).

| Bench | Runs a sign-off | Core-minutes, run of 0a47d2c | Core-minutes, earlier | What a run holds |
|---|---|---|---|---|
| phase | 64 | 134.5 | 66.2 | one mismatch sample, 40 ns from a 4 mA kick, each varactor unit an instance of its own |
| faults (gate_resistor, gate_resistor_fm, tail_decode, varactor_length) | 4 | 107.5 (102.4 command benches, 5.1 startup deck) | 55.4 | two model benches at four corners, the startup bench and the varactor_q bench, each on its patched copy after `make layout` |
| model | 4 | 74.0 (20.2 of them failed first tries of held decks at cold, slow and fast) | 32.3 | five points: C-V tables, a 16-angle held cycle with .noise, NTAIL's .noise and two 24 ns transients at IREF -+ 5 uA; four more 24 ns transients |
| tuning | 4 | 71.8 | 43.7 | the range ends at two VCOMP values, then six VTUNE points in each code at the chosen one, 24 ns each from a kick |
| pushing | 16 | 54.6 | 24.8 | three supplies, 44 ns each from a 4 mA kick, at reltol 1e-4 |
| octaphase | 4 | 50.7 | 23.0 | four codes, 150 ns each from enable, in one process |
| reverse | 2 | 17.6 | 8.8 | every code from enable after a reverse-order kick |
| ring (signoff/vco_ring.toml) | 6 | 14.2 | 11.0 | the whole VCO with the drawn ring, no mismatch |
| stress | 1 | 6.1 | 3.2 | every code at fast, VTUNE 0.1 V |
| startup | 1 | 4.6 | 2.5 | 260 ns from enable |
| steady | 2 | 4.4 | 4.3 | the operating point with EN high, then VTUNE 0.6 and 1.1 V, 60 ns each from a 3 mA kick |
| varactor_q | 4 | 0.0 | 0.4 | one unit, .ac at 1 GHz over eleven VTUNE values |
| buffer_loop | 4 | 0.0 | 0.02 | one buffer, loop gain from two AC runs |

In the run of commit 0a47d2c these add up to 540.0 core-minutes, against the 533 that GNU time
measured for the whole `bash .ci/run` (75.5 minutes on eight cores), since the deck benches' wall
times count waits for a core. The spec check of signoff/octavco.toml took 54.7 minutes and its
faults 15.7. The startup deck of commit 41986ad took 286 s of user time on this machine while that
run's faults ran, against the 150 s of the earlier column, so most of the rise from the earlier
column is the machine's, and the rest the model bench's failed first tries. The earlier column adds
up to 275.6 core-minutes; the `.ci/run` of commit ac24df6 took 39.7 minutes and 277.8 core-minutes.
Either is over the 210 core-minutes that 30 minutes on eight cores hold and over the 240 within which
a two-core machine finishes in two hours, so ci:time stands in signoff/pending.

The sign-off's netlist for signoff/octavco.toml writes each varactor's 20 identical units as one
instance with m=20, which the kit's cell passes to its device as a multiplier. Without mismatch this
is the same circuit: the pushing bench at cold read the same figures to the last digit, and an .ac
of both forms gives the same C and Q to ten digits. The phase bench writes the units out again,
since the kit draws each instance's length offset once whatever its m, and its 16 samples at tt
read the same step errors as the deck bench on the unfolded netlist. Its record now ends at 40 ns
in place of 48 ns, which moved four samples at cold by at most 0.003 degree. Folding the VCOMP
varactors there as well would take 38 % off a sample, but it moved one sample by 0.26 degree and
was not kept (doc/design_notes.md, Sign-off over its 30 minutes).

Three cuts followed (doc/design_notes.md, Sign-off within its time). The model bench's decks no
longer solve an operating point before each ac point or walk their tables back down, which left
every printed figure the same at tt and cold. The phase and pushing records start from a 4 mA kick,
near the tanks' final swing, and are 8 ns shorter, which moved no phase sample at tt by more than
0.016 degree (0.024 at cold, where the same three samples stay above 2 degrees) and no pushing
figure at cold by more than 0.33 MHz/V.

