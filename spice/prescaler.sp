* prescaler: the drawn block of the divider (architecture, 'Prescaler timing').
* ck (full-swing VCO clock from ring_buf) -> tspc_div2 (ck2 = f/2) -> quad_div2 (four
* phases at f/4, one VCO period apart) -> phase_mux (Gray two-level tree) -> pout.
* Inner nets for benches: xpre.ck2 (f/2 clock), ph0..ph3 (mux inputs, ports),
* xpre.xmux.s0b and xpre.xmux.s1b (last select nodes inside the mux).
.subckt prescaler ck sel1 sel0 pout ph0 ph1 ph2 ph3 vdd vss
* full-rate divide-by-2 on the VCO clock; q2b is a balance load only
xdiv2 ck ck2 ck2b vdd vss tspc_div2
* quadrature divide-by-2: ph0 = I, ph1 = Q, ph2 = Ib, ph3 = Qb
xquad ck2 ph0 ph1 ph2 ph3 vdd vss quad_div2
* phase multiplexer: pointer k = (sel1, sel0) 00, 01, 11, 10 selects ph0..ph3
xmux ph0 ph1 ph2 ph3 sel1 sel0 pout vdd vss phase_mux
.ends prescaler
