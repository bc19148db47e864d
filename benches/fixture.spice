* Supplies, controls and loads around octavco

* supply, 0.2 ohm source, with an optional step of supply_jump at jump_ns
vsup sup 0 pwl(0 {vdd+supply_step} {jump_ns*1n} {vdd+supply_step} {jump_ns*1n+100p} {vdd+supply_step+supply_jump})
rsup sup vdd 0.2

* reference, 100 uA from VDD
iref vdd iref 100u
rref vdd iref 1meg

* controls, 1 kohm sources with 100 ps edges
ven en_drive 0 pulse({en_initial*vdd} {vdd} {enable_ns*1n} 100p 100p 1 2)
ren en_drive en 1k
vrange range_drive 0 {range_bit*vdd}
rrange range_drive range 1k
vband band_drive 0 {band_bit*vdd}
rband band_drive band 1k
vtune tune_drive 0 {vtune}
rtune tune_drive vtune 1k
vcomp comp_drive 0 {vcomp}
rcomp comp_drive vcomp 1k

xdut out0 out1 out2 out3 out4 out5 out6 out7 en range band vtune vcomp iref vdd 0 octavco

* mixer gates
cl0 out0 0 50f
cl1 out1 0 50f
cl2 out2 0 50f
cl3 out3 0 50f
cl4 out4 0 50f
cl5 out5 0 50f
cl6 out6 0 50f
cl7 out7 0 50f
