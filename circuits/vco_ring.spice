* Four series-coupled LC cores in a ring, with their tails

* One core. P and N are the tank nodes. CP gates the coupling device under
* the switching device whose drain is P, CN the one under N.
.subckt vco_core P N CP CN TAIL VTW VCW SWR SWB BKR BKB KICK VSS

* Devices that set the tank or the coupling are written as the four units
* that the common-centroid layout draws, since each unit varies on its own.

* switching pair, 80u each
xm1a P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10   ; starts at slow in every code with its tail 25 % short
xm1b P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm1c P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm1d P N sp VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm2a N P sn VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm2b N P sn VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm2c N P sn VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm2d N P sn VSS sg13_lv_nmos w=20u l=0.13u ng=10

* series coupling pair, five times the switching width
xm3a sp CP TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10   ; 5:1, mostly triode, 10u fingers to keep the row short
xm3b sp CP TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10
xm3c sp CP TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10
xm3d sp CP TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10
xm4a sn CN TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10
xm4b sn CN TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10
xm4c sn CN TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10
xm4d sn CN TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=10

* start-up kick on P, and its idle twin on N for balance
xkp P KICK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; about 80 mV into the tank in 400 ps
xkn N VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* 2Ca bank unit, in for RANGE 0
xcrp P rp cap_cmim w=34.1u l=34.1u          ; 1.74 pF, leaves the low range's top at slow 0.46 % above 1.07 GHz with the buffers
xcrn N rn cap_cmim w=34.1u l=34.1u
xsr rp SWR rn VSS sg13_lv_nmos w=120u l=0.13u ng=24   ; 8 ohm on, Q above 30 with 2Ca
xrrp rp BKR VSS rppd w=0.5u l=40u           ; 21 kohm off-state bias
xrrn rn BKR VSS rppd w=0.5u l=40u

* Ca bank unit, in for BAND 0
xcbp P bp cap_cmim w=28u l=28u              ; 1.18 pF, two thirds of 2Ca, which takes the lowest code below 0.90 GHz at fast
xcbn N bn cap_cmim w=28u l=28u
xsb bp SWB bn VSS sg13_lv_nmos w=60u l=0.13u ng=12    ; Q near 17 with Ca, since a wider switch's off capacitance takes from the low range's top
xrbp bp BKB VSS rppd w=0.5u l=40u
xrbn bn BKB VSS rppd w=0.5u l=40u

* VTUNE varactors, behind 21.6 pF, gates held at ground
* Each varactor is 20 separate unit instances, since the kit's RF card adds its
* gate, bulk and well resistances once an instance and a wider instance reads a
* far lower Q. rfmode=1 gives each unit its channel loss at 1 GHz.
xctp1 P gtp cap_cmim w=49u l=49u   ; 21.6 pF in six, as much as the kit's MIM area per chip allows
xctp2 P gtp cap_cmim w=49u l=49u
xctp3 P gtp cap_cmim w=49u l=49u
xctp4 P gtp cap_cmim w=49u l=49u
xctp5 P gtp cap_cmim w=49u l=49u
xctp6 P gtp cap_cmim w=49u l=49u
xctn1 N gtn cap_cmim w=49u l=49u
xctn2 N gtn cap_cmim w=49u l=49u
xctn3 N gtn cap_cmim w=49u l=49u
xctn4 N gtn cap_cmim w=49u l=49u
xctn5 N gtn cap_cmim w=49u l=49u
xctn6 N gtn cap_cmim w=49u l=49u
xvtp1 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1   ; L 0.24u, the longest with a Q above 20 at 1 GHz, for the most C ratio
xvtp2 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp3 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp4 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp5 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp6 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp7 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp8 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp9 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp10 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp11 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp12 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp13 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp14 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp15 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp16 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp17 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp18 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp19 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp20 VTW gtp VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn1 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn2 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn3 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn4 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn5 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn6 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn7 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn8 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn9 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn10 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn11 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn12 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn13 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn14 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn15 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn16 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn17 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn18 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn19 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn20 VTW gtn VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
* gate bias, four 105 kohm segments
xrtp1 gtp gtp1 VSS rppd w=0.5u l=200u       ; 420 kohm keeps its FM noise near -135 dBc/Hz at 1 MHz
xrtp2 gtp1 gtp2 VSS rppd w=0.5u l=200u
xrtp3 gtp2 gtp3 VSS rppd w=0.5u l=200u
xrtp4 gtp3 VSS VSS rppd w=0.5u l=200u
xrtn1 gtn gtn1 VSS rppd w=0.5u l=200u
xrtn2 gtn1 gtn2 VSS rppd w=0.5u l=200u
xrtn3 gtn2 gtn3 VSS rppd w=0.5u l=200u
xrtn4 gtn3 VSS VSS rppd w=0.5u l=200u

* VCOMP varactors, the same 20 units behind 0.4 pF
xccp P gcp cap_cmim w=16.3u l=16.3u         ; 0.4 pF, since each pF here takes range from VTUNE
xccn N gcn cap_cmim w=16.3u l=16.3u
xvcp1 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp2 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp3 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp4 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp5 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp6 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp7 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp8 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp9 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp10 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp11 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp12 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp13 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp14 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp15 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp16 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp17 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp18 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp19 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcp20 VCW gcp VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn1 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn2 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn3 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn4 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn5 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn6 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn7 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn8 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn9 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn10 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn11 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn12 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn13 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn14 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn15 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn16 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn17 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn18 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn19 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvcn20 VCW gcn VCW VCW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrcp1 gcp gcp1 VSS rppd w=0.5u l=200u       ; 210 kohm, with about 4 pF the well's 0.8 us
xrcp2 gcp1 VSS VSS rppd w=0.5u l=200u
xrcn1 gcn gcn1 VSS rppd w=0.5u l=200u
xrcn2 gcn1 VSS VSS rppd w=0.5u l=200u

.ends vco_core

.subckt vco_ring AP AN BP BN CP CN DP DN NTAIL TSEL1 TSEL2 TSEL3 VTUNE VCOMP SWR SWB BKR BKB KA KC VDD VSS

* ring; B follows A, and so on. The return from D to A is crossed.
* A and C are kicked a quarter period apart at enable, which starts the
* forward order, since the reverse order is stable too once running.
xa AP AN DP DN ta VTW VCW SWR SWB BKR BKB KA VSS vco_core
xb BP BN AN AP tb VTW VCW SWR SWB BKR BKB VSS VSS vco_core
xc CP CN BN BP tc VTW VCW SWR SWB BKR BKB KC VSS vco_core
xd DP DN CN CP td VTW VCW SWR SWB BKR BKB VSS VSS vco_core

* tails, eight units of 0.25 mA a core
* A tail that runs a little high swings its tank harder, and the varactors
* turn that into frequency, so tail mismatch shows up as phase error.
* Units 6 to 8 are switched by a series device in their drain, so a code
* change never moves NTAIL, which every unit's gate shares.

xta1 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4   ; 2.5 times the bias diode, area and L for matching
xta2 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xta3 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xta4 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xta5 ta NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xta6 ta6 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xta7 ta7 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xta8 ta8 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xsa6 ta TSEL1 ta6 VSS sg13_lv_nmos w=20u l=0.13u ng=4   ; 50 mV at cold, 2 % off its unit's current
xsa7 ta TSEL2 ta7 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsa8 ta TSEL3 ta8 VSS sg13_lv_nmos w=20u l=0.13u ng=4

xtb1 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb2 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb3 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb4 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb5 tb NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb6 tb6 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb7 tb7 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtb8 tb8 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xsb6 tb TSEL1 tb6 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsb7 tb TSEL2 tb7 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsb8 tb TSEL3 tb8 VSS sg13_lv_nmos w=20u l=0.13u ng=4

xtc1 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc2 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc3 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc4 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc5 tc NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc6 tc6 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc7 tc7 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtc8 tc8 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xsc6 tc TSEL1 tc6 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsc7 tc TSEL2 tc7 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsc8 tc TSEL3 tc8 VSS sg13_lv_nmos w=20u l=0.13u ng=4

xtd1 td NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd2 td NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd3 td NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd4 td NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd5 td NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd6 td6 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd7 td7 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xtd8 td8 NTAIL VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xsd6 td TSEL1 td6 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsd7 td TSEL2 td7 VSS sg13_lv_nmos w=20u l=0.13u ng=4
xsd8 td TSEL3 td8 VSS sg13_lv_nmos w=20u l=0.13u ng=4

* varactor wells follow VDD ripple
* Bottom plates sit on VDD, since any capacitance from a well to ground
* keeps the well from following the gates.
xrvt1 VTUNE vtr VSS rppd w=0.5u l=245u      ; 257 kohm, with 40 pF the gates' 10 us, so ripple leaves the varactor bias alone
xrvt2 vtr VTW VSS rppd w=0.5u l=245u
xcvt1 VTW VDD cap_cmim w=54.3u l=54.3u      ; 40 pF in nine, against about 1 pF of well junction
xcvt2 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt3 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt4 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt5 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt6 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt7 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt8 VTW VDD cap_cmim w=54.3u l=54.3u
xcvt9 VTW VDD cap_cmim w=54.3u l=54.3u
* The wells sit at 0.62 VCOMP, which puts the varactor's C-V step between the
* three VCOMP values, so 0.6 V gives about half of the 1.2 V shift.
xrvc VCOMP VCW VSS rppd w=0.5u l=122u       ; 64 kohm, 7 uA from VCOMP at 1.2 V
xrvd VCW VSS VSS rppd w=0.5u l=200u         ; 105 kohm, 40 kohm with 20 pF to VDD
xcvc1 VCW VDD cap_cmim w=57.5u l=57.5u      ; 20 pF in four
xcvc2 VCW VDD cap_cmim w=57.5u l=57.5u
xcvc3 VCW VDD cap_cmim w=57.5u l=57.5u
xcvc4 VCW VDD cap_cmim w=57.5u l=57.5u
.ends vco_ring
