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

Review of the first cut
-----------------------

The first cut was read as a designer reads it, with its netlists, benches and a whole sign-off run
repeated on a clean clone, and its pushing bench was rerun at cold with trial changes. The revised
plan was then read against the specification and the first cut, working each case by hand. Each
case was recomputed before the plan changed, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 11. Cold, RANGE 1, BAND 0, VTUNE 0.6 V. Pushing is 47.9 MHz/V, and 58.9 MHz/V after a
       50 mV supply step, against 25 MHz/V. With 2 mA in every code the upper codes are voltage
       limited at 1.08 V, so the swing follows VDD and the varactors turn it into frequency. The
       same ring with an ideal tail gives 3.6 MHz/V.
     - high
     - The tail follows the code. Each core has eight 0.25 mA units, and vco_bias switches three of
       them with RANGE and BAND: 2.0 mA a core in the lowest band, 1.75, 1.5 and 1.25 mA in the
       codes above. This departs from the specification's 2 mA tail, because the pushing row cannot
       be met with 2 mA in the upper codes. The README gives the tail per code.
     - Rows pushing and ripple_pushing at every corner in every code, and one run of a RANGE change
       while running (doc/design_notes.md).
   * - 12. Every corner with VCOMP at 0 V. Each code tuned 25 to 30 % and KVCO averaged 220 to
       290 MHz/V, so the trim did nothing while the large varactor converted amplitude, tail
       mismatch and gate resistor noise into frequency.
     - medium
     - The VTUNE varactor is sized to what the low range needs, K(Ca) plus its VTUNE range
       covering 0.361 in K with the corners' span change and a residue at each end, and VCOMP
       recentres each corner.
     - The five range rows and vcomp_setting at every corner. The tuning table and KVCO at
       VTUNE 0.6 V are in the README.
   * - 13. A bank step of 0.17 to 0.20 in K. The codes lie one K(Ca) apart, so K(2Ca) is the gap
       between the range tops (0.672 and 0.873). With the top code on 1.22 GHz, RANGE 0, BAND 1
       at VTUNE 0.1 V would land at 0.98 to 1.01 GHz, against 1.07 GHz.
     - high
     - K(Ca) near 0.10, and the varactor range set from it.
     - Rows low_range_top and high_range_top at every corner.
   * - 14. Fast corner. The top of the top code moved -0.9 % in K and the bottom of the lowest band
       -3.6 %, so the span shrank by 0.038 in K. With a VCOMP step of 0.04 to 0.06 in K no setting
       closes all four range ends.
     - high
     - VCOMP only recentres. The VTUNE range carries the span change and about 0.035 in K of
       residue at each end, and the VCOMP step is 0.025 to 0.03 in K.
     - The five range rows at every corner, with vcomp_setting.
   * - 15. Phase error budgeted in the lowest band, while the row is judged at VTUNE 0.6 V, BAND 1,
       in each range. A capacitance offset moves the phase about as f^3 with a constant-resistance
       inductor, so RANGE 1 is about twice as sensitive. The first cut's step sigma was about
       0.5 degree and its worst sample 2.26 degrees.
     - high
     - The budget is built from one-sigma offsets of each device group at the row's own points
       (slow and cold, VTUNE 0.6 V, BAND 1, both ranges, each range's tail units), and the largest
       terms are mended towards a sigma of 0.35 degree.
     - Row phase_spacing at every corner, and the ring's own row on the drawn ring. The budget
       table is in doc/design_notes.md.
   * - 16. CI time with the drawn ring. Magic's netlist holds each finger as its own device, so the
       ring would hold about 2,100 devices against 136 schematic instances, and a run with every
       schematic finger as its own device took more than three times the CPU.
     - high
     - The coupling devices and varactors are drawn with fewer, wider fingers, and sign-off runs on
       the project's own extraction, Magic's netlist with each unit's fingers merged back into one
       device (164 devices, one mismatch draw a unit as in the schematic). On the stress bench at
       fast Magic's own netlist took 5.7 times the schematic's CPU and the merged one 1.2 to 1.3
       times.
     - The README's table of core-minutes a bench, and .ci/run within 30 minutes on eight cores.
   * - 17. 0.5 mA tail units cannot make 1.25 mA, and RANGE 0, BAND 1 at 2 mA stays voltage
       limited at cold (18.7 MHz/V, 24.7 MHz/V after the step).
     - medium
     - 0.25 mA units, and BAND lowers the tail in the low range too.
     - Rows pushing and ripple_pushing in RANGE 0, BAND 1.
   * - 18. Slow corner, lowest band. A tail 25 % short did not start, so the loop gain was below
       1.33 before mismatch and extraction.
     - medium
     - The switching pair went from 48u to 80u a side, and every code starts at slow with its own
       tail 25 % short. The planted fault short_tail, which relied on the thin margin, no longer
       failed and was replaced by tail_decode, a tail decode wired to the bank switch lines.
     - Rows tank_swing and startup_time, and one start-up run a code with a short tail
       (doc/design_notes.md).
   * - 19. The stress row ran only the top code at fast. With the tail following the code, the
       largest swing at fast moves to RANGE 0, BAND 1.
     - low
     - The stress bench runs every code.
     - Project row terminal_voltage at fast.
   * - 20. The model's resonance from L and C alone leaves out the pull of the series resistance,
       f0 (1 - 1/(2 Q^2)), 0.8 % at 0.87 GHz and 0.46 % at 1.15 GHz, most of the 1 % that
       model_agreement allows.
     - medium
     - The model's tank keeps the inductor's series resistance.
     - Row model_agreement at every corner.
   * - 21. Typical, RANGE 0, BAND 0. With all four tanks held at the same level the model read
       3.53 pF and ran 1.1 % low (1.7 % at cold), because the wide coupling devices' gates follow
       the neighbouring tank, which is 45 degrees away in the ring.
     - medium
     - The model holds the four tanks through one cycle in the forward order and weights tank A's
       capacitance by sin^2 of its phase (3.45 pF, 0.02 % low).
     - Row model_agreement at every corner.
   * - 22. Slow, RANGE 1, BAND 1. Taking the devices' own 1/f corner (6 to 10 MHz) as Leeson's fc
       gave -109.6 dBc/Hz. It counts flicker noise that a symmetric cycle does not turn into phase
       noise.
     - medium
     - fc comes from the DC part of each switching and coupling unit's effective impulse
       sensitivity over the held cycle (66 to 181 kHz).
     - Row phase_noise at every corner, and the planted fault gate_resistor.
   * - 23. Typical, RANGE 0, BAND 0, VTUNE 0.6 V. With the kit's NQS model (rfmode=1) on its 40
       varactors the extracted ring did not oscillate, since each 42u/2u VTUNE unit has a Q of
       1.5 at 1 GHz (14000 quasi-static). Every row had been judged on the quasi-static model.
     - high
     - Each varactor is 20 instances of an 80u/0.22u lv PMOS unit with rfmode=1, in the schematic
       and in the merged extraction, behind 21.6 pF of coupling MIM. The unit's least Q is about
       22 at every corner. The switching, coupling and bank devices stay quasi-static, since
       rfmode=1 on them moved the frequency by 0.13 % and the swing by 5 % at twelve times the CPU
       time (doc/design_notes.md).
     - Project row varactor_q at every corner, the planted fault varactor_length, and every row of
       the sign-off on the NQS tank.
   * - 24. The kit's RF card adds its gate resistance once an instance and bulk and well
       resistances that do not fall with more fingers. The same 160 um of varactor reads a Q of 5
       to 12 as one instance and 29 to 128 as forty, so the schematic, Magic's one device a finger
       and a merged netlist would each read a different tank.
     - high
     - One unit instance, repeated, in the schematic, the Q bench and the merged extraction.
       layout/merge_fingers.py rebuilds exactly the schematic's units and carries rfmode from
       them.
     - Row varactor_q on the ring's own unit; the tuning and octaphase benches on the extracted
       ring; tests/test_merge_fingers.py.
   * - 25. Cold, VTUNE 0.6 V. The varactor gate resistors' FM noise with 100 kohm and the first
       tank's KVCO is -133.6 to -130.2 dBc/Hz at 1 MHz, against a budget of -135.
     - medium
     - The VTUNE gate resistors are 420 kohm and the VCOMP ones 210 kohm, and the VTUNE well filter
       is 257 kohm with 40 pF, so that the gates and the well keep one time constant (10 us).
       The model adds the gate resistors' FM noise at every corner.
     - Row gate_fm_noise (-135 dBc/Hz at 1 MHz, model bench, every corner), which catches the
       planted fault gate_resistor_fm. The same patch judged on phase_noise (gate_resistor) is no
       longer caught on the NQS tank and is a listed miss in signoff/pending.
   * - 26. Cold, RANGE 1, with a mismatch seed other than the sign-off's: 2.914 degrees worst of
       64 samples, 8 above 2, sigma 0.54 degree, while the sign-off's 8 samples passed at 1.855.
       The buffers' drive mismatch moves their delay into 50 fF (1 ps is 0.43 degree at 1.2 GHz).
     - high
     - Open. The budget was built again on the NQS tank, and the buffers are now six units a side
       at 1.9 times the first cut's gate area behind 400 fF, which took their share at cold,
       RANGE 1 from 0.56 to 0.40 degree. The budget still reads 0.87 degree there, since the VTUNE
       varactor's 2 nm length offset a unit gives 0.63. Tails of a larger area slowed start-up and
       were not taken.
     - Row phase_spacing at every corner, phase_budget:sigma in signoff/pending, and the second-seed
       run on the NQS tank (3.844 degrees worst of 64 samples, 14 above 2; doc/design_notes.md,
       Phase spacing with a second seed).
   * - 27. The model's phase noise was one tank's Leeson figure without the varactors' loss, and met
       its row by 0.05 dB. The four tanks' noise is their own and the coupling phase lowers their
       effective Q.
     - medium
     - The model takes the ring's phase noise from its four tanks, their coupling phase and their
       swing-to-frequency gain (doc/design_notes.md, Phase noise of the ring), with the tank's loss
       from an .ac that holds the varactors' NQS loss.
     - Row phase_noise at every corner, and `make noise-check`, which compares the model's white
       part with a 1 us transient of the VCO with seeded noise in its tanks.
   * - 28. CI time. The drawn first tank's whole run took 34 minutes and 240 core-minutes on eight
       cores, and the NQS units add their nodes to every transient.
     - medium
     - KLU in every transient deck, records from a kick where the row allows, and each varactor's
       identical units as one instance with m=20 in every run without mismatch. The phase bench
       writes the units out again, since the kit draws its length offset once an instance, and
       its record ends at 40 ns. The run of commit c01be8d took 59.5 minutes, and ci:time stays
       in signoff/pending.
     - The README's run-time table and the timed `.ci/run`.
   * - 29. Slow corner with aluminium's coefficient on the inductor (Q near 8.2 at 85 C) on the NQS
       tank with the larger buffers: 267 mV of swing in the lowest band, and in codes 01 and 10 the
       outputs do not switch rail to rail. The buffers divide their input to 0.72 at slow, below the
       plan's 0.9.
     - medium
     - Open. The specification defines the inductor by its Q of 10, and the locked slow corner
       passes with 376.5 mV, but the case shows how little swing the buffers have to spare.
     - `make crossings` (doc/crossings.md), and crossings:slow_inductor_tc in signoff/pending.

Review of the NQS tank and of the phase-error plan
--------------------------------------------------

The NQS tank was read as a designer reads it, with its netlists, layout and the sign-off run of
commit 6561ad8 repeated on a clean clone, and single varactor units were read at 1 GHz with the
kit's NQS model. The revised plan for the phase error, the tuning port and the run time was then
read by reviewers who had only the specification, the plan and the present design. Each case was
recomputed before the plan was changed, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 30. Cold, RANGE 1, VTUNE 0.6 V, BAND 1 under mismatch. The sign-off's seed reads 2.212
       degrees with 3 of 64 samples above 2, a second seed 3.844 with 14, and two more seeds 3.28
       and 3.30. The step sigma there is 0.871 degree, and the worst of 512 steps lies near 3.1
       sigma, so any seed needs about 0.5. The budget had been called out of reach after pricing
       only more varactor instances.
     - high
     - Each lever is priced on the schematic with the budget before it is drawn: the varactor's
       share of capacitance at mid-band, a lower high range, more instances of the quasi-static
       devices, larger tails charged at enable, and faster buffer edges.
     - Row phase_spacing at every corner, and `make phase-seeds` (two more seeds at cold and slow,
       RANGE 1, 64 samples each, recorded in doc/design_notes.md).
   * - 31. The varactor's C-V step lies between VTUNE 0.3 and 0.55 V at every corner. At mid-band
       a unit at cold shows 215 of its 233 fF, and with it all of its length offset, KVCO changes
       about 50 to 1 over VTUNE 0.2 to 1.0 V (556 MHz/V at 0.4 V in the top code), and VTUNE 0.7
       to 1.1 V tunes at 3 to 60 MHz/V.
     - high
     - The step is centred and spread by gate groups held at taps of a ladder fed from the
       reference. Four groups at 0, 0.15, 0.3 and 0.45 V held 61 to 69 % of the largest
       capacitance at 0.6 V in a trial of single units.
     - The tuning bench's KVCO at VTUNE 0.2 to 1.0 V in every code and corner, aiming at 4 to 1 at
       tt and 300 MHz/V anywhere (tank:kvco_ratio in signoff/pending until met).
   * - 32. Gate groups on the present 420 kohm. A quarter of the coupling MIM on the same resistor
       gives each group a 2.7 us time constant against the wells' 14 to 18 us, so a supply step of
       a few microseconds reaches the varactor at up to 0.6 of its size, and the FM noise of two
       groups that share 300 MHz/V rises from -136.5 to about -132.8 dBc/Hz.
     - high
     - Each group's rppd scales with the number of groups, the well's time constant is set equal
       to the gates' at mid-band with the varactors' series capacitance counted, and the FM noise
       is summed group by group with the ladder's own noise.
     - A ripple-transfer bench of the tuning network (every corner, VTUNE 0.2, 0.6 and 1.0 V, a
       project row at 25 MHz/V), and gate_fm_noise summed by group.
   * - 33. Parking half of the VTUNE varactor in RANGE 1 to lower the high range. The range's
       excess is the bank's (code 01 lies 0.28 in K below code 11, against the 0.20 that the range
       tops ask for), not the varactor's, and parking half would take RANGE 1, BAND 0 at VTUNE
       1.1 V to about 1.055 GHz at tt, missing high_range_bottom before any corner.
     - medium
     - A smaller 2Ca with fixed MIM in its place lowers the high range. A parked share, if the
       budget needs one, is at most about 0.3 and is set by the high range's bottom and the RANGE 1
       overlap at the worst corner.
     - The five range rows at every corner, and the overlap that the tuning bench prints.
   * - 34. A parked varactor part switched on the filtered well net moves that net by about 0.1 V,
       which settles in tens of microseconds, so after a RANGE change the ring runs some 20 MHz off
       while band selection counts two reference cycles later.
     - medium
     - A parked part never hangs on the filtered well net.
     - A RANGE change while running at VTUNE 1.0 V, at tt and cold, with the frequency read 100 ns
       and 10 us after it (only if a part is parked).
   * - 35. The VTUNE port. The well filter puts a pole near 9 to 11 kHz inside any PLL that drives
       VTUNE, which allows a loop of a few kHz, while a wireless microcontroller's synthesiser runs
       100 kHz to 1 MHz. The README gave the pole, and no figure judged it.
     - medium
     - The datasheet gives the port's bandwidth and input impedance from an .ac at tt, and the
       well filter is set for a stated PLL bandwidth once the ripple-transfer bench has run.
     - An .ac of the VTUNE port at tt in the README, and the ripple-transfer bench.
   * - 36. Sign-off cost. The whole `.ci/run` of commit 6561ad8 took 59.7 minutes and 414
       core-minutes on eight cores, about 3.5 hours on two. The phase bench's 64 samples held about
       130 core-minutes and the two gate resistor faults, which rerun the whole model bench at four
       corners, about 50.
     - medium
     - At most 210 core-minutes: the model bench split so that a fault reruns only what its row
       needs, folds judged over whole runs, and each fault's build doing only what its patch needs.
     - The README's run-time table from the last whole run, and ci:time in signoff/pending until
       met.
   * - 37. Folding the VCOMP varactors moved one phase sample by 0.26 degree, against a budget
       term of 0.03, and the fold was taken out on that sample alone. Folding or adding instances
       shifts every later mismatch draw, so the sample after the change is another sample.
     - low
     - A fold is judged by the sigma and the count above 2 degrees over all the samples of a run,
       and a single sample only by its printed draws.
     - The phase bench run whole with and without the fold, its sigma and count recorded.
   * - 38. Gates at enable. The ladder's current comes from the reference, which EN gates, so
       every group's gate starts at 0 V and charges through its rppd in about 50 us. Until then the
       tank runs on the unspread varactor, about 1.12 GHz against 1.23 GHz at cold in the top code
       at VTUNE 0.6 V, and the benches that last a few hundred nanoseconds from EN would judge a
       tank that never runs.
     - high
     - A path charges the ladder and the gates for about a microsecond after EN, and the datasheet
       states the time from enable to within one band-selection count of the final frequency.
     - A run of the tuning network from EN at tt and cold with worst-case rppd, printing each
       group's gate error at 0.2, 1, 10 and 50 us, and the octaphase frequency at 150 ns within
       0.5 % of the tuning bench's at VTUNE 0.6 V.
   * - 39. The spread step lowers the varactor's capacitance at VTUNE 0.6 V, so the top code at
       cold runs about 10 % higher where the phase row is judged, and the sensitivity grows as f^3.
       The terms other than the varactor already sum to 0.60 degree at cold, RANGE 1, and the tail
       per code was chosen where the tank resistance was about 20 % lower.
     - high
     - The budget is built at the frequency that the spread tank gives at VTUNE 0.6 V, and prints
       it beside each term. Buffers, tails and pairs are sized to about 0.3 degree together, and
       pushing is checked again in every code at cold.
     - The one-sigma budget at slow and cold, both ranges (doc/design_notes.md), and the pushing
       rows at every corner in every code.
   * - 40. The named CPU cuts bring the run from 414 to about 300 core-minutes, and a varactor on
       four gate nets folds to four m instances, not one, which adds more, while the plan still
       listed more varactor units as a lever.
     - medium
     - The README's run-time table is the budget, priced on the netlist as the benches run it, and
       closes at 210 core-minutes before any lever that adds instances is taken. Cuts come from
       settling in the records, repeated work and faults that rerun more than their row.
     - The whole `.ci/run` on a clean clone, each bench's core-minutes in the README, and ci:time
       in signoff/pending until met.
   * - 41. The tail filter passed 1 MHz, so the reference noise in every tail gave -112.9 dBc/Hz at tt.
     - high
     - 1 Mohm rppd with 22 pF of cap_cmim and a matched charge at enable.
     - The model bench's bias part, row bias_fm_noise.
   * - 42. Idle clamp switches leaked 70 nA through the filter at fast, 85 C: NTAIL 70 mV low.
     - high
     - Two switches in series, the middle node tied to VDD between charges.
     - The steady bench's rows hot_ntail_offset and hot_steady_function.
