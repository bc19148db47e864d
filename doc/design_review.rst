Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases by hand. A second reading of the plan added cases 9 and 10. Each case below was recomputed
before the plan was changed, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1. Slow corner, lowest band (about 0.83 GHz). A 6 nH inductor with an aluminium temperature
       coefficient gives Q near 6 and Rp near 98 ohm a side, so 2 mA in an NMOS-only pair swings
       (4/pi) I Rp = 250 mV, below 300 mV. The earlier budget also used the complementary-pair
       formula and was twice too high.
     - high
     - The inductor is 9 nH differential with a series resistance that has no temperature
       coefficient, since the inductor is defined by its Q. The budget is (4/pi) I Rp.
     - Row tank_swing (startup bench, slow corner).
   * - 2. Low range ends. Slow, RANGE 0, BAND 1, VTUNE 0.1 V reached only 1.075 GHz and fast,
       RANGE 0, BAND 0, VTUNE 1.1 V only 0.896 GHz, with the coupling shift still to come. The VCOMP
       branch had been modelled as a scaled varactor.
     - high
     - Each varactor sits behind its own coupling capacitor in the frequency plan, the fixed
       capacitance is budgeted, and tuning is treated as the main risk.
     - The five range rows at every corner (tuning bench), and the tuning table in the README.
   * - 3. Rotation. With a purely real coupling the forward and reverse orders grow at the same
       rate, and a ring left reversed could pass a bench that starts from one seeded noise pattern.
     - medium
     - Superseded by case 10. No lag is designed in, and the forward order is chosen at enable.
     - Row reverse_start (reverse bench, typical and fast).
   * - 4. Fast corner, top code, VTUNE 0.1 V. The swing reaches about 1 V peak differential, and a
       bank switch with its off terminals at VDD sees 1.8 V from drain to gate.
     - medium
     - Off-switch terminals are held near VDD/2 by the bank bias.
     - Row terminal_voltage (stress bench, fast corner, top code).
   * - 5. Cold corner, lowest band. Vtn + \|Vtp\| is near VDD and the buffer input sees about
       150 mV, so the buffer may not switch 50 fF rail to rail.
     - medium
     - The self-biased inverter is sized at the cold corner in the lowest band, with a coupling
       divider of at least 0.9.
     - Row function at the cold corner (octaphase bench).
   * - 6. Typical, mid-band. A model that reads capacitance at the quiescent point, or fixes the
       sign of the coupling shift, is off by about 1 % each.
     - medium
     - The model averages capacitance over a cycle of its own amplitude and takes the sign from the
       designed rotation.
     - Row model_agreement (model not built yet, listed in signoff/pending).
   * - 7. Phase noise budgeted only at typical mid-band. At slow in the lowest band the Leeson
       estimate is about 4 dB worse, and low-value varactor gate resistors add FM noise.
     - medium
     - The model runs at every code and corner. The gate resistors are at least 100 kohm and their
       FM noise is part of the model.
     - Row phase_noise (model not built yet, listed in signoff/pending).
   * - 8. CI time. About 200 transients with rail-to-rail outputs could take hours on two cores.
     - high
     - Only the octaphase and startup benches start from enable. The others start from a kick in
       the deck and measure a short record, and a VTUNE or VCOMP change is a new analysis.
     - The core-minutes table in the README.
   * - 9. Supply ripple above about 70 kHz. The varactor gates follow the tank, and so VDD, through
       their coupling capacitors while the wells stay at VTUNE. At 300 MHz/V this is about
       260 MHz/V of pushing, which a bench that compares two static supplies cannot see.
     - high
     - The varactor wells are fed through rppd and coupled to VDD with cap_cmim (40 pF for the
       VTUNE wells, 20 pF for the VCOMP wells), with the time constant of the gate network, so that
       gate and well move together. A step of the supply now moves the frequency 5 to 10 MHz/V more
       than a static change does. The static pushing itself is still above the limit at cold.
     - Project row ripple_pushing (pushing bench, a 50 mV supply step faster than the varactor
       bias), listed in signoff/pending with the pushing row.
   * - 10. A small coupling lag does not remove the reverse order of a 45 degree ring. The stability
       of an order goes as cos(step - lag), which is positive for both +45 and -45 degrees at
       small lag.
     - high
     - Held for a running ring: kicked in reverse with the tails on, the ring stayed reversed, about
       2 % lower in frequency. A start from enable ended forward in every run, so the case does not
       arise from start-up noise here. The ring still kicks core A and then core C a quarter period
       apart at each enable, which selects the forward order outright.
     - Row reverse_start (reverse bench, typical and fast): from enable, after a 3 mA reverse-order
       kick, every code must end in forward order.
