* Octa-phase LC VCO, top level

.subckt octavco OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 EN RANGE BAND VTUNE VCOMP IREF VDD VSS

* tail bias, enable and bank drivers
xbias IREF EN RANGE BAND NTAIL TSEL1 TSEL2 TSEL3 ENI ENB VG1 VG2 VG3 PRE SWR SWB BKR BKB KA KC VDD VSS vco_bias

* four cores in a ring
xring AP AN BP BN CP CN DP DN NTAIL TSEL1 TSEL2 TSEL3 VTUNE VCOMP VG1 VG2 VG3 PRE SWR SWB BKR BKB KA KC VDD VSS vco_ring

* tank inductors, centre taps on VDD
xla AP AN VDD vco_inductor
xlb BP BN VDD vco_inductor
xlc CP CN VDD vco_inductor
xld DP DN VDD vco_inductor

* buffers in phase order, OUT(k+1) lags OUT(k) by 45 degrees
xbuf0 DN OUT0 ENI ENB VDD VSS vco_buffer
xbuf1 AP OUT1 ENI ENB VDD VSS vco_buffer
xbuf2 BP OUT2 ENI ENB VDD VSS vco_buffer
xbuf3 CP OUT3 ENI ENB VDD VSS vco_buffer
xbuf4 DP OUT4 ENI ENB VDD VSS vco_buffer
xbuf5 AN OUT5 ENI ENB VDD VSS vco_buffer
xbuf6 BN OUT6 ENI ENB VDD VSS vco_buffer
xbuf7 CN OUT7 ENI ENB VDD VSS vco_buffer

* tank-to-buffer wiring, estimate
xw0 DN VSS cparasitic c=15f
xw1 AP VSS cparasitic c=15f
xw2 BP VSS cparasitic c=15f
xw3 CP VSS cparasitic c=15f
xw4 DP VSS cparasitic c=15f
xw5 AN VSS cparasitic c=15f
xw6 BN VSS cparasitic c=15f
xw7 CN VSS cparasitic c=15f
.ends octavco
