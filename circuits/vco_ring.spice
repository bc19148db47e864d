* Four series-coupled LC cores in a ring, with their tails

* One core. P and N are the tank nodes. CP gates the coupling device under
* the switching device whose drain is P, CN the one under N.
.subckt vco_core P N CP CN TAIL VTW VCW VG1 VG2 VG3 PRE SWR SWB BKR BKB KICK VSS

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
xcrp P rp cap_cmim w=28.1u l=28.1u          ; 1.19 pF, the low range's top 2 % above 1.07 GHz at slow, the fixed MIM below in its place
xcrn N rn cap_cmim w=28.1u l=28.1u
xsr rp SWR rn VSS sg13_lv_nmos w=120u l=0.13u ng=24   ; 8 ohm on, Q above 30 with 2Ca
xrrp rp BKR VSS rppd w=0.5u l=40u           ; 21 kohm off-state bias
xrrn rn BKR VSS rppd w=0.5u l=40u

* fixed MIM in place of part of 2Ca, which lowers the high range alone
* Two plates crossed, so each tank node has a top plate.
xcfp P N cap_cmim w=7.5u l=7.5u             ; 85 fF each, 0.34 pF a side of differential load
xcfn N P cap_cmim w=7.5u l=7.5u

* Ca bank unit, in for BAND 0
xcbp P bp cap_cmim w=28u l=28u              ; 1.18 pF, two thirds of 2Ca, which takes the lowest code below 0.90 GHz at fast
xcbn N bn cap_cmim w=28u l=28u
xsb bp SWB bn VSS sg13_lv_nmos w=60u l=0.13u ng=12    ; Q near 17 with Ca, since a wider switch's off capacitance takes from the low range's top
xrbp bp BKB VSS rppd w=0.5u l=40u
xrbn bn BKB VSS rppd w=0.5u l=40u

* VTUNE varactors in four gate groups
* Each group's gate sits at its own offset from the bias ladder, which spreads
* the C-V step over the VTUNE range. A group has its share of the 21.6 pF
* coupling MIM and 20 / n times the old 416 kohm, so every gate keeps the old
* 10 us time constant. Each varactor is separate unit instances, since the
* kit's RF card adds its gate, bulk and well resistances once an instance and a
* wider instance reads a far lower Q. rfmode=1 gives each unit its channel loss.

* group 0, gates at 0 V
xctp1 P gt0p cap_cmim w=50.2u l=50.2u      ; 7 of 20 units, 7.56 pF of the 21.6 pF in two
xctp2 P gt0p cap_cmim w=50.2u l=50.2u
xvtp1 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1   ; L 0.24u, the longest with a Q above 20 at 1 GHz, for the most C ratio
xvtp2 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp3 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp4 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp5 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp6 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp7 VTW gt0p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt0p1 gt0p gt0pr1 VSS rppd w=0.5u l=381u   ; 1.19 Mohm, 20/7 of 416 kohm for the same time constant
xrt0p2 gt0pr1 gt0pr2 VSS rppd w=0.5u l=381u
xrt0p3 gt0pr2 gt0pr3 VSS rppd w=0.5u l=381u
xrt0p4 gt0pr3 gt0pr4 VSS rppd w=0.5u l=381u
xrt0p5 gt0pr4 gt0pr5 VSS rppd w=0.5u l=381u
xrt0p6 gt0pr5 VSS VSS rppd w=0.5u l=381u
xctn1 N gt0n cap_cmim w=50.2u l=50.2u
xctn2 N gt0n cap_cmim w=50.2u l=50.2u
xvtn1 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn2 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn3 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn4 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn5 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn6 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn7 VTW gt0n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt0n1 gt0n gt0nr1 VSS rppd w=0.5u l=381u
xrt0n2 gt0nr1 gt0nr2 VSS rppd w=0.5u l=381u
xrt0n3 gt0nr2 gt0nr3 VSS rppd w=0.5u l=381u
xrt0n4 gt0nr3 gt0nr4 VSS rppd w=0.5u l=381u
xrt0n5 gt0nr4 gt0nr5 VSS rppd w=0.5u l=381u
xrt0n6 gt0nr5 VSS VSS rppd w=0.5u l=381u

* group 1, gates at 0.16 V
xctp3 P gt1p cap_cmim w=42.4u l=42.4u      ; 5 units, 5.4 pF
xctp4 P gt1p cap_cmim w=42.4u l=42.4u
xvtp8 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp9 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp10 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp11 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp12 VTW gt1p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt1p1 gt1p gt1pr1 VSS rppd w=0.5u l=400u   ; 1.66 Mohm, 20/5 of 416 kohm
xrt1p2 gt1pr1 gt1pr2 VSS rppd w=0.5u l=400u
xrt1p3 gt1pr2 gt1pr3 VSS rppd w=0.5u l=400u
xrt1p4 gt1pr3 gt1pr4 VSS rppd w=0.5u l=400u
xrt1p5 gt1pr4 gt1pr5 VSS rppd w=0.5u l=400u
xrt1p6 gt1pr5 gt1pr6 VSS rppd w=0.5u l=400u
xrt1p7 gt1pr6 gt1pr7 VSS rppd w=0.5u l=400u
xrt1p8 gt1pr7 VG1 VSS rppd w=0.5u l=400u
xst1p gt1p PRE VG1 VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; charges the gate within 1 us of EN, open afterwards
xctn3 N gt1n cap_cmim w=42.4u l=42.4u
xctn4 N gt1n cap_cmim w=42.4u l=42.4u
xvtn8 VTW gt1n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn9 VTW gt1n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn10 VTW gt1n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn11 VTW gt1n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn12 VTW gt1n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt1n1 gt1n gt1nr1 VSS rppd w=0.5u l=400u
xrt1n2 gt1nr1 gt1nr2 VSS rppd w=0.5u l=400u
xrt1n3 gt1nr2 gt1nr3 VSS rppd w=0.5u l=400u
xrt1n4 gt1nr3 gt1nr4 VSS rppd w=0.5u l=400u
xrt1n5 gt1nr4 gt1nr5 VSS rppd w=0.5u l=400u
xrt1n6 gt1nr5 gt1nr6 VSS rppd w=0.5u l=400u
xrt1n7 gt1nr6 gt1nr7 VSS rppd w=0.5u l=400u
xrt1n8 gt1nr7 VG1 VSS rppd w=0.5u l=400u
xst1n gt1n PRE VG1 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* group 2, gates at 0.32 V
xctp5 P gt2p cap_cmim w=53.7u l=53.7u      ; 4 units, 4.32 pF in one
xvtp13 VTW gt2p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp14 VTW gt2p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp15 VTW gt2p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp16 VTW gt2p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt2p1 gt2p gt2pr1 VSS rppd w=0.5u l=400u   ; 2.08 Mohm, 20/4 of 416 kohm
xrt2p2 gt2pr1 gt2pr2 VSS rppd w=0.5u l=400u
xrt2p3 gt2pr2 gt2pr3 VSS rppd w=0.5u l=400u
xrt2p4 gt2pr3 gt2pr4 VSS rppd w=0.5u l=400u
xrt2p5 gt2pr4 gt2pr5 VSS rppd w=0.5u l=400u
xrt2p6 gt2pr5 gt2pr6 VSS rppd w=0.5u l=400u
xrt2p7 gt2pr6 gt2pr7 VSS rppd w=0.5u l=400u
xrt2p8 gt2pr7 gt2pr8 VSS rppd w=0.5u l=400u
xrt2p9 gt2pr8 gt2pr9 VSS rppd w=0.5u l=400u
xrt2p10 gt2pr9 VG2 VSS rppd w=0.5u l=400u
xst2p gt2p PRE VG2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xctn5 N gt2n cap_cmim w=53.7u l=53.7u
xvtn13 VTW gt2n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn14 VTW gt2n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn15 VTW gt2n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn16 VTW gt2n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt2n1 gt2n gt2nr1 VSS rppd w=0.5u l=400u
xrt2n2 gt2nr1 gt2nr2 VSS rppd w=0.5u l=400u
xrt2n3 gt2nr2 gt2nr3 VSS rppd w=0.5u l=400u
xrt2n4 gt2nr3 gt2nr4 VSS rppd w=0.5u l=400u
xrt2n5 gt2nr4 gt2nr5 VSS rppd w=0.5u l=400u
xrt2n6 gt2nr5 gt2nr6 VSS rppd w=0.5u l=400u
xrt2n7 gt2nr6 gt2nr7 VSS rppd w=0.5u l=400u
xrt2n8 gt2nr7 gt2nr8 VSS rppd w=0.5u l=400u
xrt2n9 gt2nr8 gt2nr9 VSS rppd w=0.5u l=400u
xrt2n10 gt2nr9 VG2 VSS rppd w=0.5u l=400u
xst2n gt2n PRE VG2 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* group 3, gates at 0.49 V
xctp6 P gt3p cap_cmim w=53.7u l=53.7u      ; 4 units, 4.32 pF
xvtp17 VTW gt3p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp18 VTW gt3p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp19 VTW gt3p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtp20 VTW gt3p VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt3p1 gt3p gt3pr1 VSS rppd w=0.5u l=400u   ; 2.08 Mohm
xrt3p2 gt3pr1 gt3pr2 VSS rppd w=0.5u l=400u
xrt3p3 gt3pr2 gt3pr3 VSS rppd w=0.5u l=400u
xrt3p4 gt3pr3 gt3pr4 VSS rppd w=0.5u l=400u
xrt3p5 gt3pr4 gt3pr5 VSS rppd w=0.5u l=400u
xrt3p6 gt3pr5 gt3pr6 VSS rppd w=0.5u l=400u
xrt3p7 gt3pr6 gt3pr7 VSS rppd w=0.5u l=400u
xrt3p8 gt3pr7 gt3pr8 VSS rppd w=0.5u l=400u
xrt3p9 gt3pr8 gt3pr9 VSS rppd w=0.5u l=400u
xrt3p10 gt3pr9 VG3 VSS rppd w=0.5u l=400u
xst3p gt3p PRE VG3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xctn6 N gt3n cap_cmim w=53.7u l=53.7u
xvtn17 VTW gt3n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn18 VTW gt3n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn19 VTW gt3n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xvtn20 VTW gt3n VTW VTW sg13_lv_pmos w=80u l=0.24u ng=16 rfmode=1
xrt3n1 gt3n gt3nr1 VSS rppd w=0.5u l=400u
xrt3n2 gt3nr1 gt3nr2 VSS rppd w=0.5u l=400u
xrt3n3 gt3nr2 gt3nr3 VSS rppd w=0.5u l=400u
xrt3n4 gt3nr3 gt3nr4 VSS rppd w=0.5u l=400u
xrt3n5 gt3nr4 gt3nr5 VSS rppd w=0.5u l=400u
xrt3n6 gt3nr5 gt3nr6 VSS rppd w=0.5u l=400u
xrt3n7 gt3nr6 gt3nr7 VSS rppd w=0.5u l=400u
xrt3n8 gt3nr7 gt3nr8 VSS rppd w=0.5u l=400u
xrt3n9 gt3nr8 gt3nr9 VSS rppd w=0.5u l=400u
xrt3n10 gt3nr9 VG3 VSS rppd w=0.5u l=400u
xst3n gt3n PRE VG3 VSS sg13_lv_nmos w=2u l=0.13u ng=1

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

.subckt vco_ring AP AN BP BN CP CN DP DN NTAIL TSEL1 TSEL2 TSEL3 VTUNE VCOMP VG1 VG2 VG3 PRE SWR SWB BKR BKB KA KC VDD VSS

* ring; B follows A, and so on. The return from D to A is crossed.
* A and C are kicked a quarter period apart at enable, which starts the
* forward order, since the reverse order is stable too once running.
xa AP AN DP DN ta VTW VCW VG1 VG2 VG3 PRE SWR SWB BKR BKB KA VSS vco_core
xb BP BN AN AP tb VTW VCW VG1 VG2 VG3 PRE SWR SWB BKR BKB VSS VSS vco_core
xc CP CN BN BP tc VTW VCW VG1 VG2 VG3 PRE SWR SWB BKR BKB KC VSS vco_core
xd DP DN CN CP td VTW VCW VG1 VG2 VG3 PRE SWR SWB BKR BKB VSS VSS vco_core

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
xrvt1 VTUNE vtr VSS rppd w=0.5u l=158u      ; 164 kohm, with 40 pF and 23 pF of varactors in series the gates' 10.4 us at VTUNE 0.6 V
xrvt2 vtr VTW VSS rppd w=0.5u l=158u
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
