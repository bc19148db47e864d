Reverse start: kicked in the reverse order, every code must end in the forward order

.include circuits/vco_inductor.spice
.include circuits/octavco.spice
.include benches/fixture.spice
.include benches/kick.spice
.param supply_step=0 supply_jump=0 jump_ns=1000
.param en_initial=1 enable_ns=0 kick_ns=1 kick_order=-1 kick_step=110p
.param range_bit=1 band_bit=1 vtune=0.6 vcomp=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
foreach range_value 0 1
  foreach band_value 0 1
    alterparam range_bit = $range_value
    alterparam band_bit = $band_value
    reset
    tran 5p 120n 90n 10p
    wrdata reverse_{$range_value}{$band_value} v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
    destroy all
  end
end
.endc
.end
