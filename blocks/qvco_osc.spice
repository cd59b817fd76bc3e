* Quadrature oscillator with pre-buffers

.subckt qvco_osc cki_p cki_n ckq_p ckq_n vtune b0 b1 b2 tail_en tcode0 tcode1 tcode2 amp_low amp_high
+ vbt vdd vcc vss

* core
xcore ti_p ti_n tq_p tq_n ei_p ei_n eq_p eq_n tail tail_en vbt vdd vcc vss qvco

* Drive the Q emitters from the I coil in phase and the I emitters from the Q coil crossed. With the base
* stoppers of the core, this polarity leaves I leading Q as the only stable mode.
xti ti_p ti_n vcc eq_p eq_n tail xfmr
xtq tq_p tq_n vcc ei_n ei_p tail xfmr

* tuning
xbi ti_p ti_n vtune b0 b1 b2 vdd vss qvco_bank
xbq tq_p tq_n vtune b0 b1 b2 vdd vss qvco_bank

* flags held low until the peak detector drives them
rflag_low amp_low vss 100k
rflag_high amp_high vss 100k

* pre-buffers
xpi ti_p ti_n cki_p cki_n vbt vcc vss prebuf
xpq tq_p tq_n ckq_p ckq_n vbt vcc vss prebuf
.ends qvco_osc
