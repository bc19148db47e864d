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
leaves little room for the tail current's spread. This case is the planted fault short_tail, and
the margin is to be widened with the next change to the switching pair.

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
