# Design notes

Failures met while designing, each with its cause and fix.

## Top code far above the high range

The first cut of the ring, with no fixed capacitance, tuned the top code (RANGE 1, BAND 1) from
1.05 to 1.42 GHz at typical, while the low range stopped at 0.917 GHz. The varactors see a
large swing at the top, so their cycle-averaged capacitance at VTUNE 0.1 V is well above the
small-signal minimum, and the bank steps came out smaller than their MIM values at that end. The
fix was 0.5 pF a side of fixed MIM (a 0.25 pF capacitor across the tank), a larger VCOMP coupling
capacitor (1.5 pF) and the bank at Ca = 0.6 pF. The top code then sits at 1.33 GHz at typical and
the low range reaches 0.86 GHz. These runs were exploratory ring-only transients, not sign-off
runs.

## Reverse phase order is stable

A ring-only transient at typical, kicked core by core in the reverse order, stayed in the reverse
order for 100 ns in the top and the bottom code, about 2 % lower in frequency than the forward
order. Both orders of a four-core ring are stable when the coupling is nearly real, as the second
review of the plan had worked out. The ring needs a start that selects the forward order.
