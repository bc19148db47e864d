# Octa-phase LC VCO in IHP SG13G2, datasheet

The VCO gives eight CMOS outputs 45 degrees apart for a sub-harmonic receiver, from 0.90 to
1.22 GHz in two ranges of two sub-bands each. Four identical NMOS LC cores form a ring, and each
core is coupled to the one before it through series coupling devices between its switching pair
and its tail, as in the reference paper on a multiband octa-phase LC VCO for SDR (sections II.1
and II.3). The ring closes from core D back to core A with the pair crossed, so each core shifts
the phase by 45 degrees. Each tank has a 2Ca bank for RANGE, a Ca bank for BAND, and two MOS
varactors for VTUNE and VCOMP, each built from 20 short-channel PMOS units that every bench
simulates with the kit's NQS model (rfmode=1). The VCO runs from the 1.2 V supply that the CPU and
flash share.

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

![vco_ring](vco_ring.png)

The picture shows the drawn ring, vco_ring (`make picture`). The inductors, vco_bias and the eight
buffers are not drawn yet.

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

The rising edge of OUT(k+1) follows that of OUT(k) by an eighth of a period. VTUNE reaches the
varactor wells through 257 kohm with 40 pF to VDD and about 25 pF of varactor and coupling MIM at
the wells, and the varactor gates sit at VSS through 420 kohm. By hand this is a pole near 9 kHz
and about 80 us for a VTUNE step to settle to 1 %, which a PLL's loop filter and band selection
must allow for. The resistors are that large to keep their FM noise near -136 dBc/Hz at 1 MHz at
the largest KVCO. VCOMP loads its source with 7 uA at 1.2 V.

## Operating conditions

The supply range is 1.08 to 1.32 V and the temperature range -40 to 85 C. Every result below is
given at the four sign-off corners.

| Corner | Process | VDD | Temperature | Resistors, capacitors and HBTs |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 85 C | worst case (wcs) |
| cold | ss | 1.08 V | -40 C | worst case (wcs) |
| fast | ff | 1.32 V | -40 C | best case (bcs) |

## Results

Every figure in this document comes from the whole sign-off run of commit 31cef53 on a clean
clone (`.ci/run`), read from that run's table (build/signoff/octavco/spec/table.md), its bench
logs and doc/results.md, unless a row or paragraph says otherwise. The results table below, the
tuning figures and both plots come from the whole run of commit 0a47d2c, with the present tail bias
(1 Mohm and 22 pF filter, its charge path at enable with series switch pairs), and the pushing and
phase noise tables from that of commit 390c039, on the bias before the series switch pairs. The benches ran the ring as its extraction,
with every varactor unit on the kit's NQS model (rfmode=1), vco_bias and vco_buffer as schematics
and the inductors as their lumped model (Q = 10 at 1.1 GHz). Signoff's own table calls that "on
the schematic", since not every cell is drawn. The result is the worst over the corners.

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

(1) From the run of signoff/vco_ring.toml in the same `.ci/run`, whose verdict was SIGNOFF PASS.
Rows marked own row are the project's own beside the specification's.

A ring already running in the reverse order stays reversed until EN is held low for at least 1 us and
raised again. The kick devices, with drains on the tank nodes and sources on VSS, see the whole tank
peak, which passes 1.65 V at fast in the top code. They are not in the terminal voltage row.

One binding row is open. The phase steps under mismatch miss 2 degrees in 18 of 64 samples, at worst
3.324 degrees at slow in RANGE 1 (run of commit 0a47d2c), and a run of 64 samples of another seed at
cold on an earlier bias reached 3.844 degrees with 14 above 2. signoff/pending gives it with its figures, and doc/design_notes.md the tries behind it.

## VCOMP setting

VCOMP is set once per die from the process corner. The tuning bench starts at 0.6 V and moves to
the side that the tighter range end asks for (same run).

| Corner | tt | slow | cold | fast |
|---|---|---|---|---|
| VCOMP | 0 V | 0 V | 0 V | 1.2 V |

The VCOMP varactor sits behind only 0.4 pF, since every pF of its coupling takes range from VTUNE,
so its step is small, and tt, slow and cold all need 0 V for the low range's top.

## Tail current

Each core's tail is eight units of 0.25 mA, and vco_bias switches three of them with RANGE and BAND,
so that every code stays current limited at 1.08 V. The 2 mA a core that the specification asks
for is kept in the lowest band, which needs it for its swing at the slow corner.

| RANGE | BAND | Units on a core | Tail a core | Four tails | Supply current at tt |
|---|---|---|---|---|---|
| 0 | 0 | 8 | 2.0 mA | 8.0 mA | 10.75 mA |
| 0 | 1 | 7 | 1.75 mA | 7.0 mA | 9.74 mA |
| 1 | 0 | 6 | 1.5 mA | 6.0 mA | 8.84 mA |
| 1 | 1 | 5 | 1.25 mA | 5.0 mA | 7.83 mA |

The supply current is the octaphase bench's mean over 120 to 150 ns of a run from enable, at VTUNE
0.6 V, which counts the buffers and vco_bias as well as the tails.

## Tuning

![tuning](tuning.png)

The curve gives the frequency against VTUNE in every code at each corner, at the VCOMP chosen
there, from the tuning bench's records of the same run (`make datasheet`, over the last ten periods
of each record), on the grid VTUNE 0.1 to 1.1 V in 0.2 V steps. doc/results.md gives every point
and KVCO at 0.2, 0.4, 0.6, 0.8 and 1.0 V in each code at each corner.

The inversion-mode varactor puts its whole step between VTUNE 0.25 and 0.6 V, so KVCO peaks near
0.4 V (279 to 566 MHz/V at tt over the codes, sign-off run of commit 0a47d2c) and falls to 6 to 11
MHz/V at 1.0 V. It changes by about 54 to 1 over VTUNE 0.2 to 1.0 V at tt, far from the 4 to 1 that the plan aimed at, and a PLL must
allow for it. The usable tuning ends near VTUNE 0.8 V.

## Pushing and supply ripple

The pushing bench runs every code at VTUNE 0.6 V. Every figure in this section holds at that point.
Pushing follows the varactor's slope, so it is larger where KVCO is, and near VTUNE 0.3 to 0.4 V at
cold in RANGE 1 it exceeds 25 MHz/V. The static figure compares two runs at
VDD - 25 mV and VDD + 25 mV, and holds for supply changes slow enough for the varactor bias to
follow. The figure after the step reads the frequency 6 to 34 ns after a 50 mV supply step, before
the varactor bias follows, and stands for ripple from 0.1 to 100 MHz.

Static pushing, MHz/V (sign-off run of commit 390c039):

| RANGE, BAND | tt | slow | cold | fast |
|---|---|---|---|---|
| 0, 0 | 4.85 | 3.56 | 10.21 | 5.54 |
| 0, 1 | 3.96 | 1.25 | 7.58 | 5.76 |
| 1, 0 | 2.36 | 2.85 | 0.20 | 4.71 |
| 1, 1 | 0.86 | 10.10 | 4.38 | 5.56 |

Pushing after the supply step, MHz/V (same run):

| RANGE, BAND | tt | slow | cold | fast |
|---|---|---|---|---|
| 0, 0 | 7.57 | 3.67 | 11.39 | 10.02 |
| 0, 1 | 6.40 | 1.37 | 8.68 | 9.62 |
| 1, 0 | 5.02 | 2.37 | 2.05 | 8.49 |
| 1, 1 | 4.65 | 7.49 | 4.63 | 9.81 |

A sine ripple of amplitude Vr at f_m on VDD modulates the frequency by K_push Vr. For a small
modulation index this is narrowband FM, and each of the two sidebands at plus and minus f_m from
the carrier stands at 20 log10(K_push Vr / (2 f_m)) dBc. The table gives the sidebands for
Vr = 10 mV in the worst code at each corner.

| Corner | Static, worst code | 1 MHz | 10 MHz | After the step, worst code | 1 MHz | 10 MHz |
|---|---|---|---|---|---|---|
| tt | 4.85 MHz/V (0, 0) | -32.3 dBc | -52.3 dBc | 7.57 MHz/V (0, 0) | -28.4 dBc | -48.4 dBc |
| slow | 10.10 MHz/V (1, 1) | -25.9 dBc | -45.9 dBc | 7.49 MHz/V (1, 1) | -28.5 dBc | -48.5 dBc |
| cold | 10.21 MHz/V (0, 0) | -25.8 dBc | -45.8 dBc | 11.39 MHz/V (0, 0) | -24.9 dBc | -44.9 dBc |
| fast | 5.76 MHz/V (0, 1) | -30.8 dBc | -50.8 dBc | 10.02 MHz/V (0, 0) | -26.0 dBc | -46.0 dBc |

The worst case at VTUNE 0.6 V, cold at 1 MHz after the step, puts each sideband 24.9 dB below the
carrier for 10 mV of ripple.

## Phase noise (estimate)

The phase noise is an estimate of the Python model (octavco/model.py), because ngspice has no
periodic noise analysis. The model bench holds the four tanks of the extracted ring through 16
angles of one cycle of the model's own amplitude and runs .noise at each. The ring's phase noise
comes from its four tanks' own noise, their coupling phase and the varactors' conversion of swing
into frequency (doc/design_notes.md, Phase noise of the ring), with the tank's loss from an .ac that
holds the varactors' NQS loss. The flicker corner is the part of the switching and coupling
devices' flicker noise that the cycle turns into phase noise, and the FM noise of the varactor gate
resistors is added. So is the FM noise of the tail bias. Its .noise at the whole VCO's operating
point gives NTAIL's noise at each offset, which moves every tail at once, and two transients at IREF
95 and 105 uA give the frequency's slope against NTAIL. The tail filter (1 Mohm rppd and 22 pF of
cap_cmim, a pole near 6 kHz) leaves 0.60 to 0.76 nV/rtHz at NTAIL at 1 MHz (model bench, sign-off run of commit 390c039). The tail units' own
noise is not in the model. A hand estimate puts it near -135 dBc/Hz at tt in RANGE 1, BAND 1
(doc/design_notes.md, Tail bias noise at 1 MHz).

![phase noise](phase_noise.png)

| Point, L at 1 MHz in dBc/Hz | tt | slow | cold | fast |
|---|---|---|---|---|
| RANGE 0, BAND 0, VTUNE 0.6 V | -129.2 | -128.3 | -128.8 | -130.1 |
| RANGE 0, BAND 1, VTUNE 0.6 V | -128.4 | -127.6 | -127.8 | -129.2 |
| RANGE 1, BAND 0, VTUNE 0.6 V | -127.4 | -126.5 | -126.9 | -128.5 |
| RANGE 1, BAND 1, VTUNE 0.6 V | -126.0 | -125.6 | -124.7 | -126.9 |
| RANGE 0, BAND 0, VTUNE 1.1 V | -129.6 | -128.5 | -130.1 | -131.1 |

Every point meets the specification's -118 dBc/Hz. The worst, cold in RANGE 1, BAND 1, reads
-124.69 dBc/Hz, just above the stretch figure of -125 dBc/Hz, which the old tail filter met. There the
tail bias adds -129.46 dBc/Hz, against the -128 dBc/Hz of the row bias_fm_noise, since the frequency
moves by 0.92 MHz per uA of IREF at cold against 0.43 at tt. The gate resistors' FM noise is at most
-137.88 dBc/Hz (cold, RANGE 1, BAND 1), against the -135 dBc/Hz of the row gate_fm_noise. The table
and these figures come from the model bench in the sign-off run of commit 390c039, and the plot from
that of commit 0a47d2c, where the worst point reads -124.63 dBc/Hz with a tail bias part of -129.31
and a gate resistor part of -137.89 dBc/Hz.

`make noise-check` compared the model's white part with a 1 us transient of the whole VCO that had
seeded noise currents in its four tanks, at tt in the top code. The model read -127.61 dBc/Hz at
1 MHz and the transient -129.74 dBc/Hz (spread 0.82 dB) on commit 2299cdf, and a second pair of
seeds on commit 33a7cdf read -130.49 dBc/Hz, so the model is about 2.5 dB pessimistic there, more
than the 2 dB aimed at (doc/design_notes.md, Noise check of the model).

## Area

vco_ring measures 901.5 by 814.0 um, 0.734 mm2 (signoff's vco_ring.area_um2 in the run of signoff/vco_ring.toml of commit 31cef53), most of it
MIM. The rest of the IP is not drawn, so its area is an estimate.

We sized each inductor as the kit's centre-tapped octagon (inductor3) on TopMetal2, with 10 um wide
turns (the default of the kit's symbol) at the PCell's minimum spacing of 2.1 um. The modified
Wheeler expression for an octagonal spiral, L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho), from "Simple
accurate expressions for planar spiral inductances" (IEEE Journal of Solid-State Circuits, 1999),
takes n turns, the mean d_avg of the outer and inner diameters, and their difference over their sum
as rho. It gives 9 nH with four turns at an outer diameter of about 350 um (inner 260 um). The
expression is written for a spiral, so it is only a guide for a symmetric winding, and the Q of such
an inductor was not checked against the lumped model's 10. With a clearance of 25 um on every side,
which we assumed, each inductor takes 400 by 400 um. The buffers and vco_bias were estimated from
their schematics, where the 400 fF coupling MIM and the twelve-unit inverter of a buffer fit in about
50 by 40 um, and vco_bias, 51 small transistors with a 0.49 pF MIM and rppd up to 50 um long, in
about 100 by 100 um.

| Part | Area | Source |
|---|---|---|
| vco_ring | 0.734 mm2 | drawn, signoff |
| Four inductors | 0.64 mm2 | estimate, 400 by 400 um each |
| Eight buffers | 0.016 mm2 | estimate from the schematic |
| vco_bias | 0.01 mm2 | estimate from the schematic |
| Whole IP | about 1.40 mm2 | sum, before the wiring from the inductors to the tank pins |

The inductors take about as much area as the drawn ring, and the bounding box depends on where they are
placed around the tank pins on the ring's outer edges.

## Not yet drawn

The four inductors, vco_bias and the eight buffers are not drawn. The inductors run as a lumped
model with a constant Q of 10, and the bias and buffers as schematics with estimated wire loads.
