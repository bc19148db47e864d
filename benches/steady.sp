Steady enable: the lowest band from the operating point with EN high, NTAIL's offset and eight phases

.include circuits/vco_inductor.spice
.include circuits/octavco.spice
.include benches/fixture.spice
.include benches/kick.spice

* KLU halves the time of a run with the NQS varactors; no deck here runs .noise, which it breaks
.options klu
.param supply_step=0 supply_jump=0 jump_ns=1000
.param en_initial=1 enable_ns=2 tune_tenths=6 vtune={tune_tenths/10} vcomp=1.2
.param range_bit=0 band_bit=0

* EN is high in the operating point, so the bias starts as it is long after
* enable: the NTAIL charge and the bypass window are over, and NTAIL sits
* behind the filter resistor. The start-up kick fires only on an EN edge, so
* a forward-order drive starts the ring, as strong as the reverse bench's.
.param kick_ns=1 kick_current=3m kick_order=1 kick_step=110p

* seeded tank noise, sqrt(4kT/Rp) for Rp near 300 ohm over the 500 MHz band
* of a value held 1 ns, which keeps the time step free for the oscillator
inoise_a xdut.ap xdut.an trrandom(2 1n 0 0.17u 0)
inoise_b xdut.bp xdut.bn trrandom(2 1n 0 0.17u 0)
inoise_c xdut.cp xdut.cn trrandom(2 1n 0 0.17u 0)
inoise_d xdut.dp xdut.dn trrandom(2 1n 0 0.17u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NTAIL below the reference diode in the enabled operating point
op
let ntail_offset_mv = 1000*(v(iref) - v(xdut.ntail))
echo "ntail_offset_mv = $&ntail_offset_mv"
destroy all

* one transient at VTUNE 0.6 V, where the varactor is steepest, and one at 1.1 V,
* the band's lowest frequency; VTUNE in tenths of a volt in the file name
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(xdut.cp) v(xdut.cn) v(xdut.dp) v(xdut.dn)
foreach tenths 6 11
  alterparam tune_tenths = $tenths
  reset
  tran 5p 60n 0 10p
  wrdata steady_{$tenths} v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

  * least peak differential swing of the four tanks over the last 20 ns
  let tank_a = v(xdut.ap) - v(xdut.an)
  let tank_b = v(xdut.bp) - v(xdut.bn)
  let tank_c = v(xdut.cp) - v(xdut.cn)
  let tank_d = v(xdut.dp) - v(xdut.dn)
  meas tran swing_a max tank_a from=40n to=60n
  meas tran swing_b max tank_b from=40n to=60n
  meas tran swing_c max tank_c from=40n to=60n
  meas tran swing_d max tank_d from=40n to=60n
  let swing_mv = 1000*min(min(swing_a, swing_b), min(swing_c, swing_d))
  echo "swing_mv = $&swing_mv"
  destroy all
end
.endc
.end
