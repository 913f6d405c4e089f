* FALIX oscillator: vtoi + band_dac + ring + ring_buf (architecture, 'Blocks and ports').
* The ring runs on the current that vtoi and band_dac push into its supply node vring;
* ring_buf turns the ring's last stage (0..vring) into the full-swing clock ck, ckb.
* Leaf cells come from xschem/*.sch (netlisted into build/netlist/).
.subckt vco vint vprop vref band2 band1 band0 ibias_vtoi ibias_dac fast boost ck ckb vdd vss
* control voltages to current: integral (vint) and proportional (vprop - vref) paths into vring
xvtoi vint vprop vref ibias_vtoi fast boost vring vdd vss vtoi
* band current: band[2:0] x unit current (vref/R from bias) into vring
xdac band2 band1 band0 ibias_dac fast boost vring vdd vss band_dac
* three pseudo-differential stages fed from vring
xring vring op0 op1 op2 on0 on1 on2 vdd vss ring
* last stage to full-swing clock: ck drives tspc_div2 and outbuf
xbuf op2 on2 ck ckb vdd vss ring_buf
.ends vco
