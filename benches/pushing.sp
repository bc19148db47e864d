Pushing: frequency against supply at mid-band, static and after a fast step

.include circuits/vco_inductor.spice
.include circuits/octavco.spice
.include benches/fixture.spice
.include benches/kick.spice

* KLU halves the time of a run with the NQS varactors; no deck here runs .noise, which it breaks
.options klu
.param supply_step=-0.025 supply_jump=0 jump_ns=10
* A 4 mA kick starts the tanks near their final swing, so the record settles 8 ns sooner than after 15 mA
.param en_initial=1 enable_ns=0 kick_ns=1 kick_current=4m kick_order=1 kick_step=110p
.param range_bit=1 band_bit=1 vtune=0.6 vcomp=0

* Pushing is a difference of two frequencies 1 MHz apart, so this bench keeps
* reltol 1e-4: at the sign-off's 3e-4 it read 10 % low at cold, RANGE 0, BAND 0.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

* VDD - 25 mV
tran 5p 44n 15n 10p
wrdata pushing_low v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
destroy all

* VDD + 25 mV, its own operating point
alterparam supply_step = 0.025
reset
tran 5p 44n 15n 10p
wrdata pushing_high v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
destroy all

* VDD - 25 mV stepped to + 25 mV at 10 ns, faster than the varactor bias can
* follow; all three runs are read from 16 to 44 ns, 6 to 34 ns after the step
alterparam supply_step = -0.025
alterparam supply_jump = 0.05
reset
tran 5p 44n 15n 10p
wrdata pushing_step v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
