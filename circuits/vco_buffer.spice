* Tank output buffer, one self-biased inverter per phase

.subckt vco_buffer IN OUT ENI ENB VDD VSS

* AC coupling and self-bias
xcc IN gate cap_cmim w=36.6u l=36.6u        ; 2 pF, divider 0.9 against the gate node's 230 fF
xrf OUT gate VSS rhigh w=0.5u l=8u          ; about 26 kohm, 58 ns with the coupling and gate capacitance

* inverter, sized at cold with 150 mV at the gate
* Each side is three units, since the delay spread between buffers adds
* straight to the phase error and each unit varies on its own.
xmn1 OUT gate VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4   ; 30u at 2L, four times the area for a smaller trip offset
xmn2 OUT gate VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4
xmn3 OUT gate VSS VSS sg13_lv_nmos w=10u l=0.26u ng=4
xmp1 OUT gate vdv VDD sg13_lv_pmos w=16u l=0.26u ng=6   ; 48u, trip point near VDD/2 at cold
xmp2 OUT gate vdv VDD sg13_lv_pmos w=16u l=0.26u ng=6
xmp3 OUT gate vdv VDD sg13_lv_pmos w=16u l=0.26u ng=6

* enable
* ENI is not used. The header alone cuts the inverter's supply, and with OUT
* pulled low the feedback resistor takes the gate to VSS, so no path is left.
xmh vdv ENB VDD VDD sg13_lv_pmos w=48u l=0.13u ng=20    ; 72 fF on ENB, costs 17 mV of high level at cold
xmd OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; holds OUT low against leakage

* MIM bottom plate, about 1 %
xpcc gate VSS cparasitic c=20f

* wiring, estimate
xwg gate VSS cparasitic c=5f
xwo OUT VSS cparasitic c=5f
.ends vco_buffer
