* Tank output buffer, one self-biased inverter per phase

.subckt vco_buffer IN OUT ENI ENB VDD VSS

* AC coupling and self-bias
xcc IN gate cap_cmim w=20u l=20u            ; 600 fF, divider 0.91 against the gate node's 57 fF
xrf OUT gate VSS rhigh w=0.5u l=8u          ; about 26 kohm, 17 ns with the gate node, 27 ns at cold

* inverter, sized at cold with 150 mV at the gate
* Each side is three units, since the delay spread between buffers adds
* straight to the phase error and each unit varies on its own.
xmn1 OUT gate VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2    ; 15u, 50 fF rail to rail at 0.83 GHz down to 140 mV at IN
xmn2 OUT gate VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
xmn3 OUT gate VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
xmp1 OUT gate vdv VDD sg13_lv_pmos w=8u l=0.13u ng=3    ; 24u, trip point near VDD/2 at cold
xmp2 OUT gate vdv VDD sg13_lv_pmos w=8u l=0.13u ng=3
xmp3 OUT gate vdv VDD sg13_lv_pmos w=8u l=0.13u ng=3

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
