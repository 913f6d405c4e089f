* FALIX core below the controller
.subckt falix_core ref out bias_en cp_en fast boost preset band2 band1 band0 icpi3 icpi2 icpi1 icpi0 icpp3 icpp2 icpp1 icpp0
+ p3 p2 p1 p0 s1 s0 hold fb phase_ok vint vprop vlow vhigh vdd vss

* reference currents, vref and vpreset
xbias bias_en boost iref_cpi iref_cpp iref_vtoi iref_dac vref vpreset vdd vss bias

* phase detector and lock window; cp_en low holds the phase detector in reset, so both
* pumps keep their currents in their dummy nodes and vprop rests at vref during the band
* search, while the pumps' mirrors stay biased for the release
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
xlock ref up dn phase_ok vdd vss lockdet

* pumps and loop filter; preset holds vint at vpreset
xcpi up upb dn dnb preset vpreset icpi3 icpi2 icpi1 icpi0 iref_cpi vint vdd vss cp_int
xcpp up upb dn dnb icpp3 icpp2 icpp1 icpp0 iref_cpp vprop vdd vss cp_prop
xlf vint vprop vref vdd vss loop_filter

* oscillator and window flags
xvco vint vprop vref band2 band1 band0 iref_vtoi iref_dac fast boost ck ckb vdd vss vco
xvmon vint vlow vhigh vdd vss vmon

* divider and clock pin
xdiv ck p3 p2 p1 p0 s1 s0 hold fb vdd vss divider
xob ck out vdd vss outbuf
.ends falix_core
