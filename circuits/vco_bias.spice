* Tail bias, enable and bank drivers of the octa-phase VCO

.subckt vco_bias IREF EN RANGE BAND NTAIL TSEL1 TSEL2 TSEL3 ENI ENB VG1 VG2 VG3 PRE SWR SWB BKR BKB KA KC VDD VSS

* reference diode
xmd IREF IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=2      ; 100 uA against a 0.25 mA tail unit, 1:2.5

* disable switches
* The reference is shunted to VSS rather than passed through a series
* switch, since a transmission gate at 0.6 V is nearly off at 1.08 V, -40 C.
xsr IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; takes 100 uA within 50 mV
xpd NTAIL ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; holds the tails off

* tail filter
* The 32 tail gates (about 4 pF) are the filter capacitance. A MIM beside them
* made IREF slew NTAIL for over 30 ns at enable, which delayed start-up.
xrf IREF NTAIL VSS rppd w=1u l=9.5u         ; 2.5 kohm, about 10 ns with the tail gates

* enable buffers
xebn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; eight buffer gates, 300 fF in 1 ns
xebp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xein ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xeip ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* bank switch drivers
xsrn SWR RANGE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; 0.6 pF of switch gates within 1 ns
xsrp SWR RANGE VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xsbn SWB BAND VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half the gate load of SWR
xsbp SWB BAND VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

* tail unit selects, a thermometer of the code
* TSEL1 is off in the top code only, TSEL2 in RANGE 1, TSEL3 in every code but the lowest.
xt1n TSEL1 RANGE t1 VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; NAND, four switch gates within 1 ns
xt1m t1 BAND VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xt1p TSEL1 RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xt1q TSEL1 BAND VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xt2n TSEL2 RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xt2p TSEL2 RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xt3n TSEL3 RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; NOR
xt3m TSEL3 BAND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xt3p t3 RANGE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xt3q TSEL3 BAND t3 VDD sg13_lv_pmos w=4u l=0.13u ng=1

* 2Ca terminal bias
* The divider is switched off while the switches are on, so the pull-down
* never carries divider current.
xhre rt1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1     ; off when disabled
xhrs rt2 SWR rt1 VDD sg13_lv_pmos w=4u l=0.13u ng=1     ; off while the switches are on
xrrt rt2 BKR VSS rppd w=0.5u l=36u          ; shorter by the headers' 1 kohm
xrrb BKR VSS VSS rppd w=0.5u l=38u          ; 20 kohm, 30 uA with the upper half
xkr BKR SWR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; well below 21k / 8

* Ca terminal bias
xhbe bt1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xhbs bt2 SWB bt1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrbt bt2 BKB VSS rppd w=0.5u l=36u
xrbb BKB VSS VSS rppd w=0.5u l=38u
xkb BKB SWB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* start-up kick
* About 10 to 15 ns after enable, when the tails are on the way up and the
* tanks hold only noise, KA pulses for about half a period and KC follows
* about a quarter period later. The delay RC is rppd and MIM like the tail
* filter, so the two track over the corners.
xrk ENI kd VSS rppd w=0.5u l=50u            ; 26 kohm
xck kd VSS cap_cmim w=18u l=18u             ; 0.49 pF, 9 ns to VDD/2
xk1n kd1b kd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; slow input, small crowbar
xk1p kd1b kd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xk2n kd1 kd1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xk2p kd1 kd1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xk3n kw1 kd1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; three slow stages, half a period
xk3p kw1 kd1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
xk4n kw2 kw1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xk4p kw2 kw1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
xk5n kw3 kw2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xk5p kw3 kw2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
xk6n kab kd1 k6 VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; NAND of the edge and its late inverse
xk6m k6 kw3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xk6p kab kd1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xk6q kab kw3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xk7n KA kab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xk7p KA kab VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xk8n kq1 KA VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1     ; with the buffer, a quarter period
xk8p kq1 KA VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1
xk9n kq2 kq1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1
xk9p kq2 kq1 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1
xk10n kq3 kq2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; buffer, so the narrow pulse survives the kick gate
xk10p kq3 kq2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xk11n KC kq3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xk11p KC kq3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* varactor gate ladder
* The taps sit at I R from the reference, so they do not follow VTUNE and
* follow VDD by 2 % over its range. With EN low the reference is shunted and
* every tap falls to VSS.
xlm lmc IREF VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1     ; 18 uA, about a fifth of the reference diode
xlk lpg IREF lmc VSS sg13_lv_nmos w=40u l=0.5u ng=4    ; cascode, since xlm's drain on VDD - Vsg moved the taps 7 % over the supply range
xlpd lpg lpg VDD VDD sg13_lv_pmos w=4u l=1u ng=1        ; 1:1 with xlps
xlps lt3 lpg VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xrl3 lt3 lt2 VSS rppd w=1u l=37.5u          ; 9.1 kohm, 0.162 V a step at tt
xrl2 lt2 lt1 VSS rppd w=1u l=37.5u
xrl1 lt1 VSS VSS rppd w=1u l=37.5u

* tap filters
* The mirror's flicker and the ladder's own noise reach all eight gates of a
* group alike, so each tap is filtered well below 1 MHz. No DC flows here.
xrv3 lt3 VG3 VSS rppd w=0.5u l=960u         ; 500 kohm
xrv2 lt2 VG2 VSS rppd w=0.5u l=960u
xrv1 lt1 VG1 VSS rppd w=0.5u l=960u
xcv3 VG3 VSS cap_cmim w=36.5u l=36.5u       ; 2 pF, a pole at 160 kHz; a MOS gate at these taps gave a quarter of it
xcv2 VG2 VSS cap_cmim w=36.5u l=36.5u
xcv1 VG1 VSS cap_cmim w=36.5u l=36.5u

* ladder precharge
* For about 1 us after EN, PRE joins a second ladder to the taps and shorts each
* gate group's rppd in the ring. Each of its segments is sixteen copies of the
* main segment in parallel, fed with sixteen times the current, so the two ladders
* give nearly the same taps, and what is left settles through the tap filters
* once PRE falls.
xlpf lfd lpg VDD VDD sg13_lv_pmos w=64u l=1u ng=16      ; sixteen times xlps, the same 4u fingers
xlfe lf3 PREB lfd VDD sg13_lv_pmos w=16u l=0.13u ng=4   ; in the drain, since 30 mV in the source took a quarter of the current
xrf3a lf3 lf2 VSS rppd w=1u l=37.5u         ; a copy of xrl3, so both ladders share each corner's resistance
xrf3b lf3 lf2 VSS rppd w=1u l=37.5u
xrf3c lf3 lf2 VSS rppd w=1u l=37.5u
xrf3d lf3 lf2 VSS rppd w=1u l=37.5u
xrf3e lf3 lf2 VSS rppd w=1u l=37.5u
xrf3f lf3 lf2 VSS rppd w=1u l=37.5u
xrf3g lf3 lf2 VSS rppd w=1u l=37.5u
xrf3h lf3 lf2 VSS rppd w=1u l=37.5u
xrf3i lf3 lf2 VSS rppd w=1u l=37.5u
xrf3j lf3 lf2 VSS rppd w=1u l=37.5u
xrf3k lf3 lf2 VSS rppd w=1u l=37.5u
xrf3l lf3 lf2 VSS rppd w=1u l=37.5u
xrf3m lf3 lf2 VSS rppd w=1u l=37.5u
xrf3n lf3 lf2 VSS rppd w=1u l=37.5u
xrf3o lf3 lf2 VSS rppd w=1u l=37.5u
xrf3p lf3 lf2 VSS rppd w=1u l=37.5u
xrf2a lf2 lf1 VSS rppd w=1u l=37.5u
xrf2b lf2 lf1 VSS rppd w=1u l=37.5u
xrf2c lf2 lf1 VSS rppd w=1u l=37.5u
xrf2d lf2 lf1 VSS rppd w=1u l=37.5u
xrf2e lf2 lf1 VSS rppd w=1u l=37.5u
xrf2f lf2 lf1 VSS rppd w=1u l=37.5u
xrf2g lf2 lf1 VSS rppd w=1u l=37.5u
xrf2h lf2 lf1 VSS rppd w=1u l=37.5u
xrf2i lf2 lf1 VSS rppd w=1u l=37.5u
xrf2j lf2 lf1 VSS rppd w=1u l=37.5u
xrf2k lf2 lf1 VSS rppd w=1u l=37.5u
xrf2l lf2 lf1 VSS rppd w=1u l=37.5u
xrf2m lf2 lf1 VSS rppd w=1u l=37.5u
xrf2n lf2 lf1 VSS rppd w=1u l=37.5u
xrf2o lf2 lf1 VSS rppd w=1u l=37.5u
xrf2p lf2 lf1 VSS rppd w=1u l=37.5u
xrf1a lf1 VSS VSS rppd w=1u l=37.5u
xrf1b lf1 VSS VSS rppd w=1u l=37.5u
xrf1c lf1 VSS VSS rppd w=1u l=37.5u
xrf1d lf1 VSS VSS rppd w=1u l=37.5u
xrf1e lf1 VSS VSS rppd w=1u l=37.5u
xrf1f lf1 VSS VSS rppd w=1u l=37.5u
xrf1g lf1 VSS VSS rppd w=1u l=37.5u
xrf1h lf1 VSS VSS rppd w=1u l=37.5u
xrf1i lf1 VSS VSS rppd w=1u l=37.5u
xrf1j lf1 VSS VSS rppd w=1u l=37.5u
xrf1k lf1 VSS VSS rppd w=1u l=37.5u
xrf1l lf1 VSS VSS rppd w=1u l=37.5u
xrf1m lf1 VSS VSS rppd w=1u l=37.5u
xrf1n lf1 VSS VSS rppd w=1u l=37.5u
xrf1o lf1 VSS VSS rppd w=1u l=37.5u
xrf1p lf1 VSS VSS rppd w=1u l=37.5u
xlc3 VG3 PRE lf3 VSS sg13_lv_nmos w=8u l=0.13u ng=2     ; carries eight gates' charge
xlc2 VG2 PRE lf2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xlc1 VG1 PRE lf1 VSS sg13_lv_nmos w=8u l=0.13u ng=2

* precharge timer
* ptm is held at VDD while disabled and then run down by a trickle from the
* reference, so PRE lasts C (VDD - Vtrip) / I, about 1 us.
xpp ptm ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpn ptm IREF VSS VSS sg13_lv_nmos w=0.4u l=24u ng=1     ; about 0.2 uA, 1/480 of the reference diode's W/L
xpt ptm VSS cap_cmim w=18.3u l=18.3u        ; 0.5 pF, PRE about 1.1 us at tt and 1.0 us at cold
xp1n pa1 ptm VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; slow input, small crowbar
xp1p pa1 ptm VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
xp2n pa pa1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2p pa pa1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp3n PREB ENI p3 VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; NAND of the enable and the timer
xp3m p3 pa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp3p PREB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp3q PREB pa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp4n PRE PREB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; 27 switch gates, about 100 fF
xp4p PRE PREB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* wiring, estimate
xwt NTAIL VSS cparasitic c=30f
xwei ENI VSS cparasitic c=40f
xweb ENB VSS cparasitic c=40f
xwsr SWR VSS cparasitic c=60f
xwsb SWB VSS cparasitic c=60f
xwkr BKR VSS cparasitic c=40f
xwkb BKB VSS cparasitic c=40f
xwt1 TSEL1 VSS cparasitic c=30f
xwt2 TSEL2 VSS cparasitic c=30f
xwt3 TSEL3 VSS cparasitic c=30f
xwka KA VSS cparasitic c=20f
xwkc KC VSS cparasitic c=20f
xwpr PRE VSS cparasitic c=60f
.ends vco_bias
