* Tank output buffer, one self-biased inverter per phase

.subckt vco_buffer IN OUT ENI ENB VDD VSS

* AC coupling and self-bias
xcc IN gate cap_cmim w=16.3u l=16.3u        ; 400 fF, divider 0.76 at cold, since more loads the tank and barely helps matching
xrf OUT gate VSS rhigh w=0.5u l=8u          ; about 26 kohm, 14 ns with the gate node, 22 ns at cold

* inverter, rail to rail at cold with 140 mV at the gate
* A trip or drive offset moves the output edge straight into the phase
* error, so the gates have 1.9 times the first cut's area at the same W/L.
* Larger gates lower the low range's top further at slow.
* Each side is six units, since the kit draws its 2 nm length offset once
* an instance and the PMOS length offset is a large part of the buffer's share.
xmn1 OUT gate VSS VSS sg13_lv_nmos w=3.5u l=0.18u ng=1   ; 21u in all, 50 fF rail to rail in the lowest band at slow with 123 mV at the gate
xmn2 OUT gate VSS VSS sg13_lv_nmos w=3.5u l=0.18u ng=1
xmn3 OUT gate VSS VSS sg13_lv_nmos w=3.5u l=0.18u ng=1
xmn4 OUT gate VSS VSS sg13_lv_nmos w=3.5u l=0.18u ng=1
xmn5 OUT gate VSS VSS sg13_lv_nmos w=3.5u l=0.18u ng=1
xmn6 OUT gate VSS VSS sg13_lv_nmos w=3.5u l=0.18u ng=1
xmp1 OUT gate vdv VDD sg13_lv_pmos w=5.6u l=0.18u ng=2    ; 33.6u in all, trip point near VDD/2 at cold
xmp2 OUT gate vdv VDD sg13_lv_pmos w=5.6u l=0.18u ng=2
xmp3 OUT gate vdv VDD sg13_lv_pmos w=5.6u l=0.18u ng=2
xmp4 OUT gate vdv VDD sg13_lv_pmos w=5.6u l=0.18u ng=2
xmp5 OUT gate vdv VDD sg13_lv_pmos w=5.6u l=0.18u ng=2
xmp6 OUT gate vdv VDD sg13_lv_pmos w=5.6u l=0.18u ng=2

* enable
* ENI is not used. The header alone cuts the inverter's supply, and with OUT
* pulled low the feedback resistor takes the gate to VSS, so no path is left.
xmh vdv ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=10    ; 36 fF on ENB, costs 17 mV of high level at cold
xmd OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; holds OUT low against leakage

* MIM bottom plate, about 1 %
xpcc gate VSS cparasitic c=6f

* wiring, estimate
xwg gate VSS cparasitic c=5f
xwo OUT VSS cparasitic c=5f
.ends vco_buffer
