# Octa-phase LC VCO in IHP SG13G2, datasheet

The VCO gives eight CMOS outputs 45 degrees apart for a sub-harmonic receiver, from 0.90 to
1.22 GHz in two ranges of two sub-bands each. Four identical NMOS LC cores form a ring, and each
core is coupled to the one before it through series coupling devices between its switching pair
and its tail, as in the reference paper on a multiband octa-phase LC VCO for SDR (sections II.1
and II.3). The ring closes from core D back to core A with the pair crossed, so each core shifts
the phase by 45 degrees. Each tank has a 2Ca bank for RANGE, a Ca bank for BAND, and two MOS
varactors for VTUNE and VCOMP. The VCO runs from the 1.2 V supply that the CPU and flash share.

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
| EN | input | CMOS | 1 starts the tails, the buffers and the start-up kick |
| RANGE | input | CMOS | 1 selects the high range (2Ca switched out) |
| BAND | input | CMOS | 1 selects the upper half of the range (Ca switched out) |
| VTUNE | input | 0.1 to 1.1 V | channel tuning, frequency falls as VTUNE rises |
| VCOMP | input | 0, 0.6 or 1.2 V | process trim, one value per die |
| IREF | input | 100 uA into the pin | tail reference |
| OUT0 to OUT7 | output | CMOS | phase k times 45 degrees, each drives a 50 fF mixer gate |

The rising edge of OUT(k+1) follows that of OUT(k) by an eighth of a period. VTUNE reaches the
varactor wells through 56 kohm with 40 pF to VDD, a pole near 70 kHz that a PLL's loop filter must
allow for. VCOMP loads its source with 7 uA at 1.2 V.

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

Every figure in this document comes from the whole sign-off run of commit 4ae12d3 on a clean clone
(`.ci/run`), read from that run's table and values (build/signoff/octavco/spec/table.md and
values.csv) and from doc/results.md, unless a row says otherwise. The benches ran the ring as its
extraction, with vco_bias and vco_buffer as schematics and the inductors as their lumped model
(Q = 10 at 1.1 GHz). Signoff's own table calls that "on the schematic", since not every cell is
drawn. The result is the worst over the corners.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Low range, lowest frequency | at most 0.90 GHz | 0.8939 GHz | fast | met |
| Low range, highest frequency | at least 1.07 GHz | 1.0903 GHz | tt | met |
| High range, lowest frequency | at most 1.05 GHz | 0.9614 GHz | slow | met |
| High range, highest frequency | at least 1.22 GHz | 1.2383 GHz | fast | met |
| Overlap of the BAND sub-bands | at least 0 MHz | 125.8 MHz | slow | met |
| Phase steps under mismatch, 8 samples, no trim | at most 2 degrees | 1.855 degrees | cold, RANGE 1 | met |
| Phase steps of the drawn ring, no mismatch (1) | at most 2 degrees | 0.425 degree | cold, RANGE 1 | met |
| Tank swing, lowest band | at least 300 mV | 467.9 mV | slow | met |
| Enable to rail-to-rail outputs | at most 200 ns | 77.4 ns | slow | met |
| Pushing at mid-band | at most 25 MHz/V | 20.87 MHz/V | cold, RANGE 0, BAND 0 | met |
| Pushing, stretch | at most 10 MHz/V | 20.87 MHz/V | cold, RANGE 0, BAND 0 | missed (stretch) |
| Pushing after a 50 mV supply step (2) | at most 25 MHz/V | 32.32 MHz/V | cold, RANGE 0, BAND 0 | missed, open |
| Supply current, typical | at most 20 mA | 9.83 mA | tt, lowest band | met |
| Working codes, typical and every corner | 4 | 4 | every corner | met |
| Buffer loop phase margin | at least 45 degrees | 86.97 degrees | cold | met |
| Reverse start ends in forward order (2) | 4 codes | 4 | tt and fast | met |
| Largest device terminal voltage (2) | at most 1.65 V | 1.362 V | fast | met |
| Phase noise at 1 MHz, estimate (model) | at most -118 dBc/Hz | -118.05 dBc/Hz | slow, RANGE 1, BAND 1 | met, by 0.05 dB |
| Phase noise at 1 MHz, stretch (model) | at most -125 dBc/Hz | -118.05 dBc/Hz | slow, RANGE 1, BAND 1 | missed (stretch) |
| Model against transistors, mid-band frequency | at most 1 % | 0.671 % | slow, RANGE 1, BAND 1 | met |

(1) From the sign-off run of signoff/vco_ring.toml at the same commit, whose verdict was SIGNOFF
PASS. (2) A row of the project's own beside the specification's.

The verdict for signoff/octavco.toml was SIGNOFF OPEN, with every failure listed in signoff/pending.

Every row is judged on the kit's quasi-static MOS models, and that hides a fault of the tank.
With the kit's NQS model (rfmode=1), each 42u/2u VTUNE varactor unit has a Q of about 1.5 at 1 GHz
instead of 14000, and its capacitance at VTUNE 0.6 V falls from 972 to 546 fF (`make
varactor-q`, tt). A 60 ns transient of the extracted ring at tt, RANGE 0, BAND 0, VTUNE 0.6 V with
rfmode=1 on its 40 varactors, run by hand outside signoff, does not oscillate. Until the tank is
planned again around varactors that keep their Q at 1 GHz, the figures in this document describe
the quasi-static design only.

## VCOMP setting

VCOMP is set once per die from the process corner. The tuning bench chose the value that leaves
the widest margin to the four range ends at each corner.

| Corner | tt | slow | cold | fast |
|---|---|---|---|---|
| VCOMP | 0.6 V | 0 V | 0.6 V | 1.2 V |

## Tail current

Each core's tail is eight units of 0.25 mA, and vco_bias switches three of them with RANGE and BAND,
so that every code stays current limited at 1.08 V. The 2 mA a core that the specification asks
for is kept in the lowest band, which needs it for its swing at the slow corner.

| RANGE | BAND | Units on a core | Tail a core | Four tails | Supply current at tt |
|---|---|---|---|---|---|
| 0 | 0 | 8 | 2.0 mA | 8.0 mA | 9.83 mA |
| 0 | 1 | 7 | 1.75 mA | 7.0 mA | 8.87 mA |
| 1 | 0 | 6 | 1.5 mA | 6.0 mA | 7.88 mA |
| 1 | 1 | 5 | 1.25 mA | 5.0 mA | 6.94 mA |

The supply current is the octaphase bench's mean over 120 to 150 ns of a run from enable, at VTUNE
0.6 V, which counts the buffers and vco_bias as well as the tails.

## Tuning

![tuning](tuning.png)

The curve gives the frequency against VTUNE in every code at each corner, at the VCOMP chosen
there. It comes from the tuning bench's records of the sign-off run of commit 4ae12d3 (extracted
ring, schematic bias and buffers), measured again by `make datasheet` over the last ten periods of
each record. The lines join the four points that the bench runs in each code (VTUNE 0.1, 0.55,
0.65 and 1.1 V), so the shape between them is not measured.

Most of the tuning happens below VTUNE 0.55 V. Between 0.1 and 0.55 V the mean slope is 270 to
500 MHz/V over the codes and corners, and between 0.65 and 1.1 V it is only 10 to 36 MHz/V (same
records). A PLL must therefore allow for a KVCO that changes by more than ten times over the VTUNE
range. The table gives KVCO at VTUNE 0.6 V, from the points at 0.55 and 0.65 V. At cold the
varactor's C-V step sits near 0.6 V, so KVCO there is two to three times that of the other corners.

| RANGE, BAND | tt | slow | cold | fast |
|---|---|---|---|---|
| 0, 0 | 146 MHz/V | 147 MHz/V | 367 MHz/V | 114 MHz/V |
| 0, 1 | 145 MHz/V | 156 MHz/V | 397 MHz/V | 105 MHz/V |
| 1, 0 | 161 MHz/V | 183 MHz/V | 475 MHz/V | 110 MHz/V |
| 1, 1 | 165 MHz/V | 206 MHz/V | 545 MHz/V | 106 MHz/V |

## Pushing and supply ripple

The pushing bench runs every code at VTUNE 0.6 V. The static figure compares two runs at
VDD - 25 mV and VDD + 25 mV, and holds for supply changes slow enough for the varactor bias to
follow. The figure after the step reads the frequency 6 to 33 ns after a 50 mV supply step, before
the varactor bias follows, and stands for ripple from 0.1 to 100 MHz.

Static pushing, MHz/V:

| RANGE, BAND | tt | slow | cold | fast |
|---|---|---|---|---|
| 0, 0 | 3.22 | 3.07 | 20.87 | 2.57 |
| 0, 1 | 2.48 | 1.11 | 16.76 | 2.15 |
| 1, 0 | 1.80 | 1.02 | 18.16 | 2.05 |
| 1, 1 | 0.20 | 4.10 | 8.96 | 1.28 |

Pushing after the supply step, MHz/V:

| RANGE, BAND | tt | slow | cold | fast |
|---|---|---|---|---|
| 0, 0 | 9.55 | 9.41 | 32.32 | 7.09 |
| 0, 1 | 7.53 | 6.17 | 24.80 | 5.66 |
| 1, 0 | 6.49 | 4.23 | 28.55 | 5.71 |
| 1, 1 | 4.68 | 1.04 | 19.27 | 4.90 |

A sine ripple of amplitude Vr at f_m on VDD modulates the frequency by K_push Vr. For a small
modulation index this is narrowband FM, and each of the two sidebands at plus and minus f_m from
the carrier stands at beta/2 of the carrier, with beta = K_push Vr / f_m, so that it lies at
20 log10(K_push Vr / (2 f_m)) dBc. The table gives the sidebands for Vr = 10 mV in the worst code
at each corner. At 1 and 10 MHz the figure after the step is the one that applies, and the static
figure is given beside it to show how much the varactor bias's lag adds.

| Corner | Static, worst code | 1 MHz | 10 MHz | After the step, worst code | 1 MHz | 10 MHz |
|---|---|---|---|---|---|---|
| tt | 3.22 MHz/V (0, 0) | -35.9 dBc | -55.9 dBc | 9.55 MHz/V (0, 0) | -26.4 dBc | -46.4 dBc |
| slow | 4.10 MHz/V (1, 1) | -33.8 dBc | -53.8 dBc | 9.41 MHz/V (0, 0) | -26.5 dBc | -46.5 dBc |
| cold | 20.87 MHz/V (0, 0) | -19.6 dBc | -39.6 dBc | 32.32 MHz/V (0, 0) | -15.8 dBc | -35.8 dBc |
| fast | 2.57 MHz/V (0, 0) | -37.8 dBc | -57.8 dBc | 7.09 MHz/V (0, 0) | -29.0 dBc | -49.0 dBc |

The worst case, cold at 1 MHz, has beta = 0.32, where the narrowband form still holds to about
0.1 dB. There 10 mV of ripple puts each sideband only 16 dB below the carrier.

## Phase noise (estimate)

The phase noise is a Leeson-form estimate of the Python model (octavco/model.py), because ngspice
has no periodic noise analysis. The model bench holds the four tanks of the extracted ring through
16 angles of one cycle of the model's own amplitude and runs .noise at each. F is the device noise
at the tank, weighted over the cycle as a current impulse moves the phase of a sine, against the
tank loss. The corner fc is the part of the switching and coupling devices' flicker noise that the
cycle turns into phase noise, from the DC part of their effective impulse sensitivity (69 to
232 kHz), not the devices' own 1/f corner of 6 to 10 MHz. The FM noise of the 105 kohm varactor
gate resistors through KVCO and the flicker noise that moves the swing are added, and both stay
below -129 dBc/Hz (read again by hand from the model records of the sign-off run of commit
6571afd, where the cycle still held 32 angles). The figures come from the model bench in the sign-off run of commit 4ae12d3
(extracted ring, VCOMP 0 V).

![phase noise](phase_noise.png)

| Point, L at 1 MHz in dBc/Hz | tt | slow | cold | fast |
|---|---|---|---|---|
| RANGE 0, BAND 0, VTUNE 1.1 V (lowest band) | -122.3 | -121.1 | -123.2 | -124.1 |
| RANGE 0, BAND 0, VTUNE 0.6 V | -121.4 | -120.3 | -121.9 | -123.2 |
| RANGE 0, BAND 1, VTUNE 0.6 V | -120.6 | -119.6 | -121.3 | -122.4 |
| RANGE 1, BAND 0, VTUNE 0.6 V | -119.8 | -118.9 | -120.6 | -121.5 |
| RANGE 1, BAND 1, VTUNE 0.6 V | -118.8 | -118.0 | -119.8 | -120.3 |

The worst point reads -118.05 dBc/Hz before rounding.

Every point meets the specification's -118 dBc/Hz, but the worst one, slow in RANGE 1, BAND 1,
does so by only 0.05 dB, far less than the estimate's own uncertainty. Of the device noise at the
tank, 60 to 67 % is the channel noise of the VTUNE varactors, which the quasi-static model counts
without the loss that goes with it, so the estimate is optimistic (see Results).

## Area

vco_ring measures 766.7 by 618.0 um, 0.474 mm2 (signoff's vco_ring.area_um2 of 473,821 um2 in the
sign-off run of signoff/vco_ring.toml at commit 4ae12d3), most of it MIM. The rest of the IP is not
drawn, so its area is an estimate.

We sized each inductor as the kit's centre-tapped octagon (inductor3) on TopMetal2, with 10 um wide
turns (the default of the kit's symbol) at the PCell's minimum spacing of 2.1 um. The modified
Wheeler expression for an octagonal spiral, L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho), from "Simple
accurate expressions for planar spiral inductances" (IEEE Journal of Solid-State Circuits, 1999),
takes n turns, the mean d_avg of the outer and inner diameters, and their difference over their sum
as rho. It gives 9 nH with four turns at an outer diameter of about 350 um (inner 260 um). The
expression is written for a spiral, so it is only a guide for a symmetric winding, and the Q of such
an inductor was not checked against the lumped model's 10. With a clearance of 25 um on every side,
which we assumed, each inductor takes 400 by 400 um. The buffers and vco_bias were estimated from
their schematics, where the 600 fF coupling MIM and the three-unit inverter of a buffer fit in about
50 by 40 um, and vco_bias, 51 small transistors with a 0.49 pF MIM and rppd up to 50 um long, in
about 100 by 100 um.

| Part | Area | Source |
|---|---|---|
| vco_ring | 0.474 mm2 | drawn, signoff |
| Four inductors | 0.64 mm2 | estimate, 400 by 400 um each |
| Eight buffers | 0.016 mm2 | estimate from the schematic |
| vco_bias | 0.01 mm2 | estimate from the schematic |
| Whole IP | about 1.14 mm2 | sum, before the wiring from the inductors to the tank pins |

The inductors take more area than the drawn ring, and the bounding box depends on where they are
placed around the tank pins on the ring's outer edges.

## Not yet drawn

The four inductors, vco_bias and the eight buffers are not drawn. The inductors run as a lumped
model with a constant Q of 10, and the bias and buffers as schematics with estimated wire loads.
The Python model's two rows are met on the quasi-static models.
