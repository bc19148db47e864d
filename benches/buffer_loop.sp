Buffer loop: phase margin of the self-bias loop

* tank, 5 ohm at VDD
vtank tank 0 dc {vdd} ac 0
rtank tank in 5

* supply and enables
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
veni eni_drive 0 {vdd}
reni eni_drive eni 1k
venb enb_drive 0 0
renb enb_drive enb 1k

xdut in out eni enb vdd 0 vco_buffer

* mixer gate and test current
cload out 0 50f
itest 0 out dc 0 ac 1

.control
set num_threads=1
save v(out) v(xdut.gate) i(vtank)

* The loop closes inside the cell, where no break can be inserted. Two AC runs
* give the admittances about the gate node instead, and the loop gain is the
* return ratio of the inverter's transconductance with IN held by the tank.

* current into OUT, tank quiet
ac dec 50 10k 10g

* tank driven
alter itest acmag=0
alter vtank acmag=1
ac dec 50 10k 10g

* admittances about the gate and OUT
let feedback = ac1.v(xdut.gate)/ac1.v(out)
let coupling = ac1.i(vtank)/ac1.v(xdut.gate)
let forward = ac2.v(out)/ac2.v(xdut.gate)
let bridge = coupling/(ac2.v(xdut.gate)/feedback - ac2.v(out))
let output = (1/ac1.v(out))/(1 - forward*feedback)
let transconductance = bridge - forward*output

* return ratio and margin
let loop = transconductance*feedback/(output - bridge*feedback)
let loop_magnitude = mag(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac phase_margin_deg find margin when loop_magnitude=1 fall=1

* A failed measure leaves no vector, and using it here raises the error that
* voids the run.
let margin_found = phase_margin_deg
.endc
.end
