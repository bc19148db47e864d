* Four series-coupled LC cores in a ring, with their tails

* One core. P and N are the tank nodes. CP gates the coupling device under
* the switching device whose drain is P, CN the one under N.
.subckt vco_core P N CP CN TAIL VTW VCW SWR SWB BKR BKB KICK VSS

* Devices that set the tank or the coupling are written as the four units
* that the common-centroid layout draws, since each unit varies on its own.

* switching pair, 48u each
xm1a P N sp VSS sg13_lv_nmos w=12u l=0.13u ng=6    ; start-up gm at slow, lowest band
xm1b P N sp VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm1c P N sp VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm1d P N sp VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm2a N P sn VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm2b N P sn VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm2c N P sn VSS sg13_lv_nmos w=12u l=0.13u ng=6
xm2d N P sn VSS sg13_lv_nmos w=12u l=0.13u ng=6

* series coupling pair, five times the switching width
xm3a sp CP TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10   ; 5:1, mostly triode, 6u fingers
xm3b sp CP TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10
xm3c sp CP TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10
xm3d sp CP TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10
xm4a sn CN TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10
xm4b sn CN TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10
xm4c sn CN TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10
xm4d sn CN TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=10

* start-up kick on P, and its idle twin on N for balance
xkp P KICK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; about 80 mV into the tank in 400 ps
xkn N VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* 2Ca bank unit, in for RANGE 0
xcrp P rp cap_cmim w=28.3u l=28.3u          ; 1.2 pF
xcrn N rn cap_cmim w=28.3u l=28.3u
xsr rp SWR rn VSS sg13_lv_nmos w=120u l=0.13u ng=24   ; 8 ohm on, Q above 30 with 2Ca
xrrp rp BKR VSS rppd w=0.5u l=40u           ; 21 kohm off-state bias
xrrn rn BKR VSS rppd w=0.5u l=40u

* Ca bank unit, in for BAND 0
xcbp P bp cap_cmim w=20u l=20u              ; 0.6 pF
xcbn N bn cap_cmim w=20u l=20u
xsb bp SWB bn VSS sg13_lv_nmos w=60u l=0.13u ng=12    ; same Q as the 2Ca unit
xrbp bp BKB VSS rppd w=0.5u l=40u
xrbn bn BKB VSS rppd w=0.5u l=40u

* VTUNE varactors, behind 19 pF, gates held at ground
xctp1 P gtp cap_cmim w=56u l=56u            ; 18.8 pF in four, each under the kit's largest MIM
xctp2 P gtp cap_cmim w=56u l=56u
xctp3 P gtp cap_cmim w=56u l=56u
xctp4 P gtp cap_cmim w=56u l=56u
xctn1 N gtn cap_cmim w=56u l=56u
xctn2 N gtn cap_cmim w=56u l=56u
xctn3 N gtn cap_cmim w=56u l=56u
xctn4 N gtn cap_cmim w=56u l=56u
xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=55u l=2u ng=5    ; four units, 1.1 to 5.4 pF in all
xvtp2 VTW gtp VTW VTW sg13_lv_pmos w=55u l=2u ng=5    ; L of 2u halves the length spread
xvtp3 VTW gtp VTW VTW sg13_lv_pmos w=55u l=2u ng=5
xvtp4 VTW gtp VTW VTW sg13_lv_pmos w=55u l=2u ng=5
xvtn1 VTW gtn VTW VTW sg13_lv_pmos w=55u l=2u ng=5
xvtn2 VTW gtn VTW VTW sg13_lv_pmos w=55u l=2u ng=5
xvtn3 VTW gtn VTW VTW sg13_lv_pmos w=55u l=2u ng=5
xvtn4 VTW gtn VTW VTW sg13_lv_pmos w=55u l=2u ng=5
xrtp gtp VSS VSS rppd w=0.5u l=200u         ; 105 kohm, low FM noise
xrtn gtn VSS VSS rppd w=0.5u l=200u

* VCOMP varactors, same device behind 0.85 pF
xccp P gcp cap_cmim w=31.6u l=31.6u         ; 1.5 pF sets the VCOMP step
xccn N gcn cap_cmim w=31.6u l=31.6u
xvcp VCW gcp VCW VCW sg13_lv_pmos w=220u l=2u ng=10  ; one unit, as a step behind 1.5 pF matters less
xvcn VCW gcn VCW VCW sg13_lv_pmos w=220u l=2u ng=10
xrcp gcp VSS VSS rppd w=0.5u l=200u
xrcn gcn VSS VSS rppd w=0.5u l=200u

* fixed tank capacitance, 0.5 pF a side
xcf P N cap_cmim w=12.9u l=12.9u


.ends vco_core

.subckt vco_ring AP AN BP BN CP CN DP DN NTAIL VTUNE VCOMP SWR SWB BKR BKB KA KC VDD VSS

* ring; B follows A, and so on. The return from D to A is crossed.
* A and C are kicked a quarter period apart at enable, which starts the
* forward order, since the reverse order is stable too once running.
xa AP AN DP DN ta VTW VCW SWR SWB BKR BKB KA VSS vco_core
xb BP BN AN AP tb VTW VCW SWR SWB BKR BKB VSS VSS vco_core
xc CP CN BN BP tc VTW VCW SWR SWB BKR BKB KC VSS vco_core
xd DP DN CN CP td VTW VCW SWR SWB BKR BKB VSS VSS vco_core

* tails, 20 times the bias diode, as four units each
* A tail that runs a little high swings its tank harder, and the varactors
* turn that into frequency, so tail mismatch shows up as phase error.
xta1 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5   ; 2 mA in four, L for output resistance
xta2 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xta3 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xta4 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtb1 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtb2 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtb3 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtb4 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtc1 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtc2 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtc3 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtc4 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtd1 td NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtd2 td NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtd3 td NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
xtd4 td NTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5

* varactor wells follow VDD ripple
* Bottom plates sit on VDD, since any capacitance from a well to ground
* keeps the well from following the gates.
xrvt VTUNE VTW VSS rppd w=0.5u l=107u       ; 56 kohm, with 40 pF matches the gate time constant
xcvt1 VTW VDD cap_cmim w=54.3u l=54.3u      ; 40 pF in nine, against about 1 pF of well junction
xcvt2 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt3 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt4 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt5 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt6 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt7 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt8 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt9 VTW VDD cap_cmim w=54.3u l=54.3u
xrvc VCOMP VCW VSS rppd w=0.5u l=200u       ; 105 kohm with 20 pF
xcvc1 VCW VDD cap_cmim w=57.5u l=57.5u      ; 20 pF in four
xcvc2 VCW VDD cap_cmim w=57.5u l=57.5u
xcvc3 VCW VDD cap_cmim w=57.5u l=57.5u
xcvc4 VCW VDD cap_cmim w=57.5u l=57.5u
.ends vco_ring
