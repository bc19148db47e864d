* Varactor capacitance and Q at 1 GHz, quasi-static against the kit's NQS model

* make varactor-q writes the kit's path over PDK_ROOT
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* the ring's VTUNE unit, its gate on the tank side and VTUNE on the rest
vt1 t1 0 dc 0.6
vg1 g1 0 dc 0 ac 1
xunit t1 g1 t1 t1 sg13_lv_pmos w=42u l=2u ng=4

vt2 t2 0 dc 0.6
vg2 g2 0 dc 0 ac 1
xunit_nqs t2 g2 t2 t2 sg13_lv_pmos w=42u l=2u ng=4 rfmode=1

* shorter channels, 2 um fingers
vt3 t3 0 dc 0.6
vg3 g3 0 dc 0 ac 1
xhalf_micron t3 g3 t3 t3 sg13_lv_pmos w=42u l=0.5u ng=21 rfmode=1

vt4 t4 0 dc 0.6
vg4 g4 0 dc 0 ac 1
xshortest t4 g4 t4 t4 sg13_lv_pmos w=42u l=0.13u ng=21 rfmode=1

* the kit's accumulation-mode varicap, one short unit and one wide one
vt5 t5 0 dc 0.6
vg5 g5 0 dc 0 ac 1
xvaricap g5 t5 g5 0 sg13_hv_svaricap l=0.3u w=3.74u Nx=1

vt6 t6 0 dc 0.6
vg6 g6 0 dc 0 ac 1
xvaricap_wide g6 t6 g6 0 sg13_hv_svaricap l=0.8u w=9.74u Nx=10

.control
set num_threads=1
echo "VTUNE  device  C fF  Q"
foreach vtune 0.1 0.35 0.6 0.85 1.1
  alter vt1 dc = $vtune
  alter vt2 dc = $vtune
  alter vt3 dc = $vtune
  alter vt4 dc = $vtune
  alter vt5 dc = $vtune
  alter vt6 dc = $vtune
  ac lin 1 1e9 1e9
  let k = 1
  foreach device unit unit_nqs half_micron shortest varicap varicap_wide
    let y = -i(vg$&k)
    let c = 1e15*imag(y)/(2*pi*1e9)
    let q = imag(y)/real(y)
    echo "$vtune  $device  $&c  $&q"
    let k = k + 1
  end
  destroy all
end
.endc
.end
