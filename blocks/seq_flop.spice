* Quadrature sequence flop

.subckt seq_flop ip in qp qn i_leads vbt vdd vcc vss

* Build the flop twice with the roles of I and Q swapped. The second flop is the dummy data input on I
* and the dummy clock input on Q, so both pre-buffers see exactly the same load.

* data bias near the latch output level
xrdb_top vcc vdb vss rppd w=1u l=7.4u                     ; 2 kOhm, 125 mV below vcc at 62 uA
xrdb_bot vdb vss vss rppd w=0.5u l=72.8u                  ; 38 kOhm sets the 62 uA divider current

* couple Q up to the master data pair
xcq_p qp dqp cap_cmim w=8.2u l=8.2u                       ; 100 fF, corner at 160 MHz with 10 kOhm
xcq_n qn dqn cap_cmim w=8.2u l=8.2u                       ; 100 fF
xrq_p vdb dqp vss rppd w=0.5u l=19u                       ; 10 kOhm, light on the coupling cap
xrq_n vdb dqn vss rppd w=0.5u l=19u                       ; 10 kOhm

* master of the I-clocked flop, open while I is low
xqam_ck1 am_track in am_tail vss npn13G2 Nx=1             ; unit device at 250 uA
xqam_ck2 am_hold ip am_tail vss npn13G2 Nx=1              ; unit device at 250 uA
xqam_d1 amn dqp am_track vss npn13G2 Nx=1                 ; unit device at 250 uA
xqam_d2 amp dqn am_track vss npn13G2 Nx=1                 ; unit device at 250 uA
xqam_h1 amn amp am_hold vss npn13G2 Nx=1                  ; unit device at 250 uA
xqam_h2 amp amn am_hold vss npn13G2 Nx=1                  ; unit device at 250 uA
xram_p vcc amp vss rppd w=1u l=3.5u                       ; 1 kOhm for 250 mV swing
xram_n vcc amn vss rppd w=1u l=3.5u                       ; 1 kOhm for 250 mV swing
xqam_tail am_tail vbt am_e vss npn13G2 Nx=1               ; one 250 uA unit
xram_tail am_e vss vss rppd w=1u l=3.5u                   ; unit emitter resistor

* slave of the I-clocked flop, open while I is high
xqas_ck1 as_track ip as_tail vss npn13G2 Nx=1             ; unit device at 250 uA
xqas_ck2 as_hold in as_tail vss npn13G2 Nx=1              ; unit device at 250 uA
xqas_d1 asn amp as_track vss npn13G2 Nx=1                 ; unit device at 250 uA
xqas_d2 asp amn as_track vss npn13G2 Nx=1                 ; unit device at 250 uA
xqas_h1 asn asp as_hold vss npn13G2 Nx=1                  ; unit device at 250 uA
xqas_h2 asp asn as_hold vss npn13G2 Nx=1                  ; unit device at 250 uA
xras_p vcc asp vss rppd w=1u l=3.5u                       ; 1 kOhm for 250 mV swing
xras_n vcc asn vss rppd w=1u l=3.5u                       ; 1 kOhm for 250 mV swing
xqas_tail as_tail vbt as_e vss npn13G2 Nx=1               ; one 250 uA unit
xras_tail as_e vss vss rppd w=1u l=3.5u                   ; unit emitter resistor

* couple I up to the twin master data pair
xci_p ip dip cap_cmim w=8.2u l=8.2u                       ; twin of the Q coupling cap
xci_n in din cap_cmim w=8.2u l=8.2u                       ; twin of the Q coupling cap
xri_p vdb dip vss rppd w=0.5u l=19u                       ; twin of the Q bias resistor
xri_n vdb din vss rppd w=0.5u l=19u                       ; twin of the Q bias resistor

* master of the Q-clocked twin
xqbm_ck1 bm_track qn bm_tail vss npn13G2 Nx=1             ; twin of the I-clocked master
xqbm_ck2 bm_hold qp bm_tail vss npn13G2 Nx=1              ; twin of the I-clocked master
xqbm_d1 bmn dip bm_track vss npn13G2 Nx=1                 ; twin of the I-clocked master
xqbm_d2 bmp din bm_track vss npn13G2 Nx=1                 ; twin of the I-clocked master
xqbm_h1 bmn bmp bm_hold vss npn13G2 Nx=1                  ; twin of the I-clocked master
xqbm_h2 bmp bmn bm_hold vss npn13G2 Nx=1                  ; twin of the I-clocked master
xrbm_p vcc bmp vss rppd w=1u l=3.5u                       ; twin 1 kOhm load
xrbm_n vcc bmn vss rppd w=1u l=3.5u                       ; twin 1 kOhm load
xqbm_tail bm_tail vbt bm_e vss npn13G2 Nx=1               ; one 250 uA unit
xrbm_tail bm_e vss vss rppd w=1u l=3.5u                   ; unit emitter resistor

* slave of the Q-clocked twin
xqbs_ck1 bs_track qp bs_tail vss npn13G2 Nx=1             ; twin of the I-clocked slave
xqbs_ck2 bs_hold qn bs_tail vss npn13G2 Nx=1              ; twin of the I-clocked slave
xqbs_d1 bsn bmp bs_track vss npn13G2 Nx=1                 ; twin of the I-clocked slave
xqbs_d2 bsp bmn bs_track vss npn13G2 Nx=1                 ; twin of the I-clocked slave
xqbs_h1 bsn bsp bs_hold vss npn13G2 Nx=1                  ; twin of the I-clocked slave
xqbs_h2 bsp bsn bs_hold vss npn13G2 Nx=1                  ; twin of the I-clocked slave
xrbs_p vcc bsp vss rppd w=1u l=3.5u                       ; twin 1 kOhm load
xrbs_n vcc bsn vss rppd w=1u l=3.5u                       ; twin 1 kOhm load
xqbs_tail bs_tail vbt bs_e vss npn13G2 Nx=1               ; one 250 uA unit
xrbs_tail bs_e vss vss rppd w=1u l=3.5u                   ; unit emitter resistor

* shift the I-clocked result down to the 1.2 V side
xqf_p vcc asp fp vss npn13G2 Nx=1                         ; 50 uA follower, static signal
xqf_n vcc asn fn vss npn13G2 Nx=1                         ; 50 uA follower, static signal
xrf_p1 fp lp vss rppd w=0.5u l=32.4u                      ; 17 kOhm upper divider leg
xrf_p2 lp vss vss rppd w=0.5u l=26.6u                     ; 14 kOhm puts lp near 0.7 V
xrf_n1 fn ln vss rppd w=0.5u l=32.4u                      ; 17 kOhm upper divider leg
xrf_n2 ln vss vss rppd w=0.5u l=26.6u                     ; 14 kOhm puts ln near 0.7 V

* compare on vdd
xrcb vdd cbias vss rppd w=0.5u l=65u                      ; 34 kOhm, about 20 uA into the bias diode
xmcb cbias cbias vss vss sg13_lv_nmos w=1u l=1u           ; long device for a steady mirror
xmct ctail cbias vss vss sg13_lv_nmos w=1u l=1u           ; 20 uA tail, 1:1 mirror
xmc1 cmir ln ctail vss sg13_lv_nmos w=2u l=0.5u           ; static input, gain over speed
xmc2 cout lp ctail vss sg13_lv_nmos w=2u l=0.5u           ; matches its partner
xmc3 cmir cmir vdd vdd sg13_lv_pmos w=2u l=0.5u           ; mirror load
xmc4 cout cmir vdd vdd sg13_lv_pmos w=2u l=0.5u           ; mirror load

* square up to logic
xinv1 cout_b cout vdd vss sg13g2_inv_1
xinv2 i_leads cout_b vdd vss sg13g2_inv_1

* wire estimates
cw_amp amp vss 3f                                         ; wire estimate
cw_amn amn vss 3f                                         ; wire estimate
cw_asp asp vss 3f                                         ; wire estimate
cw_asn asn vss 3f                                         ; wire estimate
cw_bmp bmp vss 3f                                         ; wire estimate
cw_bmn bmn vss 3f                                         ; wire estimate
cw_bsp bsp vss 3f                                         ; wire estimate
cw_bsn bsn vss 3f                                         ; wire estimate

.ends seq_flop
