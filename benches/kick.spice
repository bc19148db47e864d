* Start-up kicks of kick_current for 200 ps into each tank

* Cores are kicked an eighth of a period apart, A first for the forward
* order (kick_order = 1) or D first for the reverse order (kick_order = -1).
.param kick_a={kick_ns*1n+(1.5-1.5*kick_order)*kick_step}
.param kick_b={kick_ns*1n+(1.5-0.5*kick_order)*kick_step}
.param kick_c={kick_ns*1n+(1.5+0.5*kick_order)*kick_step}
.param kick_d={kick_ns*1n+(1.5+1.5*kick_order)*kick_step}
ika xdut.ap xdut.an pwl(0 0 {kick_a} 0 {kick_a+50p} {kick_current} {kick_a+250p} {kick_current} {kick_a+300p} 0)
ikb xdut.bp xdut.bn pwl(0 0 {kick_b} 0 {kick_b+50p} {kick_current} {kick_b+250p} {kick_current} {kick_b+300p} 0)
ikc xdut.cp xdut.cn pwl(0 0 {kick_c} 0 {kick_c+50p} {kick_current} {kick_c+250p} {kick_current} {kick_c+300p} 0)
ikd xdut.dp xdut.dn pwl(0 0 {kick_d} 0 {kick_d+50p} {kick_current} {kick_d+250p} {kick_current} {kick_d+300p} 0)
