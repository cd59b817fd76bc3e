* Quadrature oscillator with pre-buffers

.subckt qvco_osc cki_p cki_n ckq_p ckq_n vtune b0 b1 b2 tail_en tcode0 tcode1 tcode2 amp_low amp_high
+ vbt vdd vcc vss

* core, tail and amplitude detector
xcore ti_p ti_n tq_p tq_n ei_p ei_n eq_p eq_n tail tail_en vbt vdd vcc vss qvco
xtail tail tail_en tcode0 tcode1 tcode2 vbt vdd vcc vss qvco_tail
xdet ti_p ti_n tq_p tq_n amp_low amp_high vbt vdd vcc vss amp_det

* Drive the Q emitters from the I coil in phase and the I emitters from the Q coil crossed. With the
* emitter network of the pairs, this polarity leaves I leading Q as the only stable mode.
xti ti_p ti_n vcc eq_p eq_n tail xfmr
xtq tq_p tq_n vcc ei_n ei_p tail xfmr

* tuning
xbi ti_p ti_n vtune b0 b1 b2 vdd vss qvco_bank
xbq tq_p tq_n vtune b0 b1 b2 vdd vss qvco_bank

* tank wire estimates
cw_ti_p ti_p vss 10f
cw_ti_n ti_n vss 10f
cw_tq_p tq_p vss 10f
cw_tq_n tq_n vss 10f

* pre-buffers
xpi ti_p ti_n cki_p cki_n vbt vcc vss prebuf
xpq tq_p tq_n ckq_p ckq_n vbt vcc vss prebuf
.ends qvco_osc
