* Tail bias, enable and bank drivers of the octa-phase VCO

.subckt vco_bias IREF EN RANGE BAND NTAIL TSEL1 TSEL2 TSEL3 ENI ENB SWR SWB BKR BKB KA KC VDD VSS

* reference diode
xmd IREF IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=2      ; 100 uA against a 0.25 mA tail unit, 1:2.5

* disable switches
* The reference is shunted to VSS rather than passed through a series
* switch, since a transmission gate at 0.6 V is nearly off at 1.08 V, -40 C.
xsr IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; takes 100 uA within 50 mV
xpd NTAIL ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; holds the tails off

* tail filter
* The pole sits near 6 kHz, so at 1 MHz the resistor's current noise into the
* MIM is all that is left, about 20 dB under the old 2.5 kohm filter's. With
* EN high, the tail gates and xpd draw at most 5.5 nA through the resistor,
* less what the mirror's drains give back, so NTAIL sits 0.6 mV above to
* 4.7 mV below IREF over tt, ss and ff, 1.08 to 1.32 V and -40 to 85 C. A
* larger resistor would move it further.
xrf IREF NTAIL VSS rppd w=0.5u l=1946u      ; 1 Mohm, its noise on 26 pF sets NTAIL at 1 MHz
xcf1 NTAIL VSS cap_cmim w=70u l=70u         ; 7.4 pF, within the kit's 5625 um2 for one MIM
xcf2 NTAIL VSS cap_cmim w=70u l=70u         ; as xcf1
xcf3 NTAIL VSS cap_cmim w=70u l=70u         ; as xcf1

* NTAIL charge at enable
* NTAIL stays near VSS until the kick. IREF alone would take over 100 ns to
* charge the MIM, and tails that are on before the kick let a reverse start
* grow past it. From kd1 until kb rises 11 to 19 ns later, xmk copies the
* diode eight times over, the PMOS mirror puts six times that into NTAIL,
* and xmc, six copies of xmk on six copies of the switch pair xks and xkt,
* clamps it. Clamp and copy match device for device, switches and ties
* included, so the charge stops within 25 mV of IREF at every corner. cb
* rises before ch falls, so the mirror lets go of NTAIL before the clamp does,
* and ch follows within 0.15 ns, since the clamp on its own pulls NTAIL down.
* Each switch is two in series, so that between charges the lower one's
* leakage is drawn from VDD through the tie on the middle node: one switch
* with its drain on NTAIL would leak up to 70 nA through the filter resistor
* with fast transistors at 85 C, and a longer one more.
xrb kd1 kb VSS rppd w=0.5u l=85u            ; 44 kohm
xcb kb VSS cap_cmim w=18u l=18u             ; 0.49 pF, 15 ns to VDD/2
xbn kbb kb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; slow input, small crowbar
xbp kbb kb VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1   ; twice the NMOS, for even edges
xdn kbd kbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; one NAND input, least size
xdp kbd kbb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    ; twice the NMOS
xgn g0 kd1 g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; NAND, light on kd1 to keep the kick's timing
xgm g1 kbb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; as xgn
xgp g0 kd1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as xgn, two in parallel pull up
xgq g0 kbb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as xgp
xhn g2 g0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; taper to cb
xhp g2 g0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1     ; twice the NMOS
xin cb g2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2     ; 1.5 pF of PMOS switch gates within 1 ns
xip cb g2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4    ; twice the NMOS
xjn ch cb VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4   ; 3.2 pF of NMOS switch gates, falls in 0.12 ns at slow
xjp ch cb VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8   ; twice the NMOS
xmk m1 IREF s1 VSS sg13_lv_nmos w=64u l=1u ng=16    ; eight diodes, 0.6 pF on IREF
xks s1 ch s1b VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; with xkt, a 10u switch's drop, copied in xcs and xct
xkt s1b ch VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; as xks
xps p1 cb VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4   ; copied in xpn
xpk m1 m1 p1 VDD sg13_lv_pmos w=60u l=0.3u ng=12    ; 0.8 mA within the headroom at 1.08 V
xpu m1 ch VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    ; holds the mirror off between charges
xpn1 p2 cb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8  ; two xps each
xpn2 p2 cb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8  ; as xpn1
xpn3 p2 cb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8  ; as xpn1
xpm1 NTAIL m1 p2 VDD sg13_lv_pmos w=120u l=0.3u ng=24  ; two xpk each, 4.8 mA in all
xpm2 NTAIL m1 p2 VDD sg13_lv_pmos w=120u l=0.3u ng=24  ; as xpm1
xpm3 NTAIL m1 p2 VDD sg13_lv_pmos w=120u l=0.3u ng=24  ; as xpm1
xmc1 NTAIL NTAIL s2 VSS sg13_lv_nmos w=128u l=1u ng=32 ; two xmk each
xmc2 NTAIL NTAIL s2 VSS sg13_lv_nmos w=128u l=1u ng=32 ; as xmc1
xmc3 NTAIL NTAIL s2 VSS sg13_lv_nmos w=128u l=1u ng=32 ; as xmc1
xcs1 s2 ch s2b VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; two xks each
xcs2 s2 ch s2b VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; as xcs1
xcs3 s2 ch s2b VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; as xcs1
xct1 s2b ch VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; two xkt each
xct2 s2b ch VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; as xct1
xct3 s2b ch VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; as xct1

* idle ties
* Between charges p1, p2, s1, s1b, s2 and s2b would sit between off devices
* with no DC level of their own, so each has a tie. p2 goes to VSS, which also
* holds xpm hard off against NTAIL, and s2 to NTAIL, so the clamp carries
* nothing. s1b and s2b go to VDD: xkt and xct then leak from VDD, and xcs,
* its gate about 0.5 V below NTAIL, keeps that leakage off s2.
xzp1 p1 ch VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; least size, a tie carries no current
xzs1 s1 ch VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; as xzp1
xzp2 p2 cb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as xzp1
xzs2 s2 cb NTAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xzp1
xzs3 s1b ch VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; as xzp1
xzs4 s2b ch VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; as xzp1

* filter bypass
* From kb until kw reaches half VDD, xsw shorts the filter resistor and the
* diode pulls NTAIL the rest of the way to IREF, with a time constant near
* 70 ns at slow. The window ends 0.33 to 0.53 us after enable over the corners
* and is off in the enabled operating point. Closing it lifts NTAIL by 0.4 to
* 0.7 mV, which the filter resistor takes back within tens of microseconds.
xrw ENI kw VSS rppd w=0.5u l=2300u          ; 1.2 Mohm
xcw kw VSS cap_cmim w=18u l=18u             ; 0.49 pF, 0.4 us to VDD/2
xwn kwb kw VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; slow input, small crowbar
xwp kwb kw VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1   ; twice the NMOS
xvn ws kbd v1 VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; NAND, 40u of switch gate within a few ns
xvm v1 kwb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; as xvn
xvp ws kbd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as xvn, two in parallel pull up
xvq ws kwb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as xvp
xsw NTAIL ws IREF IREF sg13_lv_pmos w=40u l=0.13u ng=8  ; own well on IREF, about 1 kohm at 0.56 V, -40 C

* enable buffers
xebn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; eight buffer gates, 300 fF in 1 ns
xebp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; twice the NMOS
xein ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; as xebn, eight buffer gates and the delays
xeip ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; twice the NMOS

* bank switch drivers
xsrn SWR RANGE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; 0.6 pF of switch gates within 1 ns
xsrp SWR RANGE VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  ; twice the NMOS
xsbn SWB BAND VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half the gate load of SWR
xsbp SWB BAND VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1   ; twice the NMOS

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
xhbe bt1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1     ; as xhre
xhbs bt2 SWB bt1 VDD sg13_lv_pmos w=4u l=0.13u ng=1     ; as xhrs
xrbt bt2 BKB VSS rppd w=0.5u l=36u          ; as xrrt
xrbb BKB VSS VSS rppd w=0.5u l=38u          ; as xrrb
xkb BKB SWB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xkr

* start-up kick
* About 10 to 15 ns after enable, while the tails are still off and the tanks
* hold only noise, KA pulses for about half a period and KC follows about a
* quarter period later. The NTAIL charge starts on the same edge and has the
* tails near their current within 5 ns, while the kick still rings in the
* tanks. The delay RC is rppd and MIM like those of the charge and the bypass,
* so all three track over the corners. At cold the kick does not fire (KA
* reaches about 0.6 of VDD and KC stays low), and the ring starts in the
* forward order on its own.
xrk ENI kd VSS rppd w=0.5u l=50u            ; 26 kohm
xck kd VSS cap_cmim w=18u l=18u             ; 0.49 pF, 9 ns to VDD/2
xk1n kd1b kd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; slow input, small crowbar
xk1p kd1b kd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xk2n kd1 kd1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; least size, light loads
xk2p kd1 kd1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xk3n kw1 kd1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; three slow stages, half a period
xk3p kw1 kd1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1   ; twice the NMOS
xk4n kw2 kw1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; as xk3n
xk4p kw2 kw1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1   ; as xk3p
xk5n kw3 kw2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1   ; as xk3n
xk5p kw3 kw2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1   ; as xk3p
xk6n kab kd1 k6 VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; NAND of the edge and its late inverse
xk6m k6 kw3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; as xk6n
xk6p kab kd1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as xk6n, two in parallel pull up
xk6q kab kw3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as xk6p
xk7n KA kab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; drives the kick gates and the quarter delay
xk7p KA kab VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; twice the NMOS
xk8n kq1 KA VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1     ; with the buffer, a quarter period
xk8p kq1 KA VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1     ; twice the NMOS
xk9n kq2 kq1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1    ; as xk8n
xk9p kq2 kq1 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1    ; as xk8p
xk10n kq3 kq2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; buffer, so the narrow pulse survives the kick gate
xk10p kq3 kq2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xk11n KC kq3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; as xk7n
xk11p KC kq3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1    ; twice the NMOS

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
.ends vco_bias
