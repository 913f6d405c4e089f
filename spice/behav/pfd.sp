* Behavioural stand-in for the pfd cell (same ports): XSPICE flip-flops with D = 1,
* reset by AND(up, dn) through a 200 ps delay (the cell's 150..300 ps reset width), and held in
* reset while en is low.
.subckt pfd ref fb en up upb dn dnb vdd vss
abr [ref fb en] [dref dfb den] pfd_adc
aone one pfd_one
aup one dref zero rst dup dupb pfd_dff
adn one dfb zero rst ddn ddnb pfd_dff
arst [dup ddn] both pfd_and
aoff den off pfd_inv
aor [both off] rst pfd_or
* set is active high in d_dff; hold it low through an inverter of 'one'
ainv one zero pfd_inv
abo [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=1e-15)
.model pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and d_and(rise_delay=170e-12 fall_delay=170e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.ends pfd
