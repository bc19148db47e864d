* Centre-tapped tank inductor, lumped model (never drawn)

* 4.5 nH a side, 9 nH differential with no mutual coupling. The series
* resistance gives Q = 10 at 1.1 GHz and is held constant over frequency
* and temperature, since the inductor is defined by its Q. tcside gives the
* series resistance a temperature coefficient from 27 C, 0 unless a crossing
* run sets aluminium's 0.0039 per kelvin.
.subckt vco_inductor P N CT
.param lside=4.5n qdesign=10 fdesign=1.1g tcside=0
.param rside={6.2831853*fdesign*lside/qdesign}
lp CT p_mid {lside}
rp p_mid P {rside} tc1={tcside}
ln CT n_mid {lside}
rn n_mid N {rside} tc1={tcside}

* winding and pad capacitance, estimate
cp P 0 25f
cn N 0 25f
.ends vco_inductor
