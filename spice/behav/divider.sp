* Behavioural stand-in for the divider level (same ports): an XSPICE divide-by-N of ck,
* N = 4P - S fixed by the .param ndiv of the deck (the pins p, s and hold are not read here).
.subckt divider ck p3 p2 p1 p0 s1 s0 hold fb vdd vss
aa [ck] [dck] div_adc
ad dck dfb div_n
ab [dfb] [fb] div_dac
.model div_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model div_n d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=100e-12 fall_delay=100e-12)
.model div_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.ends divider
