# cp_prop moves vprop while the search holds the pumps off

Seen: bench `loop`'s search deck, `falix_core` as the controller searches (bias_en
high, cp_en low, preset high, the reference running and the transistor divider making
fb), 80 ns with vprop pulled 40 mV above vref for the first ns. Over the deck's last
20 ns, eight R_P C_P time constants after the start, vprop lies up to 6.25 mV from vref
at tt and 13.45 mV at ss (`search_vprop_offset_mv`). Earlier in the deck it moves
further. The divider's first fb edge after the start comes late, so the PFD's up output
stays high from the reference edge at 5.4 ns to fb's edge at 33.8 ns (tt) and 46.2 ns
(ss). vprop − vref then rises to +27.8 mV at tt and +53.0 mV at ss, and decays with
R_P C_P after up falls. The up pulse of 6 ns at 55 ns moves it by about 4 mV at tt.

Cause: cp_prop passes current into vprop while up is high although cp_en is low. At ss
53 mV across R_P is about 3 µA. In the search the PFD runs on while the band's frequency
is off by up to the search error, so its pulses can last most of a reference period, and
vprop moves by tens of mV instead of staying at vref within a few mV.

Fix: cp_en now holds the phase detector in reset, so neither pump sees an up or dn pulse
while it is low and no charge reaches vprop in the search (note on the pumps' turn-on).
The search deck's figure stays in bench `loop`.

The ring in the same deck had not reached its band's frequency at ss: over the last
20 ns it ran at 1143.0 MHz, where the osclib decks give 1182.1 MHz at vpreset on band 7,
and fb's first periods were 33 ns and 28.5 ns. At tt it ran at 1198.6 MHz.
