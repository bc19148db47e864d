Phase: spacing of the eight outputs for one mismatch sample

.include circuits/vco_inductor.spice
.include circuits/octavco.spice
.include benches/fixture.spice
.include benches/kick.spice

* KLU halves the time of a run with the NQS varactors; no deck here runs .noise, which it breaks
.options klu
.param supply_step=0 supply_jump=0 jump_ns=1000
* A 4 mA kick starts the tanks near their final swing, so the steps settle 8 ns sooner than after 15 mA
.param en_initial=1 enable_ns=0 kick_ns=1 kick_current=4m kick_order=1 kick_step=110p
.param range_bit=0 band_bit=1 vtune=0.6 vcomp=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
* The steps read over the last ten periods at 32 ns lie within 0.016 degree of the 40 ns record
* after a 15 mA kick in each of the 16 samples at tt (doc/design_notes.md, Sign-off within its time)
tran 5p 32n 18n 10p
wrdata phase_record v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
