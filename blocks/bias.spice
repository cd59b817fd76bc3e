* Bias generator and pump reference

.subckt bias iref vbt vdd vcc vss

* beta multiplier core
xm_bm_p1 bm_n bm_p vdd vdd sg13_lv_pmos w=4u l=2u        ; long channel for a flat mirror
xm_bm_p2 bm_p bm_p vdd vdd sg13_lv_pmos w=4u l=2u        ; matched to bm_p1
xm_bm_n1 bm_n bm_n vss vss sg13_lv_nmos w=2u l=2u        ; unit diode
xm_bm_n2 bm_p bm_n bm_s vss sg13_lv_nmos w=8u l=2u       ; four units, sets about 16 uA with 10 kohm
xr_bm bm_s vss vss rppd w=1u l=38u                       ; 10 kohm

* start-up
xm_su_pull su vss vdd vdd sg13_lv_pmos w=0.5u l=1u       ; pull-up, a few uA
xm_su_sense su bm_n vss vss sg13_lv_nmos w=2u l=0.5u     ; clears su once the core runs
xm_su_kick bm_p su vss vss sg13_lv_nmos w=2u l=0.5u      ; pulls the mirror on from the zero state within a nanosecond

* reference divider at vdd/4
* The pump reference sits at vdd/4 rather than vdd/2, so the sink keeps 0.3 V across it under the
* pump's cascoded input at the low supply. Icp*R1 still follows only the supply.
xr_div1 vdd div_1 vss rppd w=1u l=10u                    ; 2.7 kohm units, 110 uA, 2 kohm behind the filter
xr_div2 div_1 div_2 vss rppd w=1u l=10u                  ; divider unit
xr_div3 div_2 vq vss rppd w=1u l=10u                     ; divider unit
xr_div4 vq vss vss rppd w=1u l=10u                       ; divider unit

* filter vq
* The filter resistor is bypassed for the first 10 ns after power-up, so the filter capacitor charges
* from the divider alone and every tail settles well inside the pump's 50 ns. A half-size dummy on
* the filter side takes back the bypass switch's channel charge.
xr_vqf vq vq_f vss rppd w=0.5u l=38u                     ; 20 kohm, 15 MHz pole with the 0.5 pF, 11 ns for the release kick to fade
xc_vqf vq_f vss cap_cmim w=18.3u l=18.3u                 ; 0.5 pF, 1.5 ns through the divider at start-up
xm_vqf_by vq por vq_f vss sg13_lv_nmos w=1u l=0.13u      ; bypass
xm_vqf_dm vq_f por_b vq_f vss sg13_lv_nmos w=0.5u l=0.13u ; dummy, half the bypass

* power-on timer
xr_por vdd por_rc vss rppd w=0.5u l=70u                  ; 37 kohm
xc_por por_rc vss cap_cmim w=16.3u l=16.3u               ; 0.4 pF, threshold after about 10 ns
xi_por1 por por_rc vdd vss sg13g2_inv_1
xi_por2 por_b por vdd vss sg13g2_inv_1

* error amplifier for the pump reference
xm_ea_tail ea_tail bm_p vdd vdd sg13_lv_pmos w=16u l=2u  ; 60 uA tail from the core
xm_ea_ref ea_m vq_f ea_tail vdd sg13_lv_pmos w=4u l=1u     ; pmos pair, inputs near 0.3 V
xm_ea_fb ea_out vx ea_tail vdd sg13_lv_pmos w=4u l=1u    ; pmos pair
xm_ea_md ea_m ea_m vss vss sg13_lv_nmos w=2u l=4u        ; long mirror load for gain
xm_ea_mo ea_out ea_m vss vss sg13_lv_nmos w=2u l=4u      ; long mirror load for gain
xc_ea ea_out vss cap_cmim w=15u l=15u                    ; 0.34 pF dominant pole

* pump reference current, sunk from the pump's iref pin
xm_vi iref ea_out vx vss sg13_lv_nmos w=40u l=0.5u ng=4  ; 110 uA at 0.2 V overdrive
xr_ref1 vx ref_1 vss rppd w=2u l=10.115u                 ; two copies of the R1 strip, 2.7 kohm
xr_ref2 ref_1 vss vss rppd w=2u l=10.115u                ; R1 strip

* start-up pull on iref
* The pump's mirror gates start at vdd, and the reference alone would need about 30 ns to pull them
* down. Until the power-on timer ends, a 2 kohm path pulls iref below its working point, from where
* the mirror diode recovers within a few ns.
xm_ik iref por ik vss sg13_lv_nmos w=4u l=0.13u          ; switch, small beside 2 kohm
xr_ik ik vss vss rppd w=1u l=7.4u                        ; 2 kohm, about 3 units at the working point

* bandgap for the tail reference
* A Brokaw cell on vcc gives 1.07 V, flat within 0.3 % over the corners, so the tail follows only
* the resistors' spread and the units' emitter drop stays flat.
xq_bga1 bga bg bge vss npn13G2 Nx=1                      ; eight units for 54 mV of delta-Vbe
xq_bga2 bga bg bge vss npn13G2 Nx=1                      ; second of eight
xq_bga3 bga bg bge vss npn13G2 Nx=1                      ; third of eight
xq_bga4 bga bg bge vss npn13G2 Nx=1                      ; fourth of eight
xq_bga5 bga bg bge vss npn13G2 Nx=1                      ; fifth of eight
xq_bga6 bga bg bge vss npn13G2 Nx=1                      ; sixth of eight
xq_bga7 bga bg bge vss npn13G2 Nx=1                      ; seventh of eight
xq_bga8 bga bg bge vss npn13G2 Nx=1                      ; eighth of eight
xr_bg1 bge bgc vss rppd w=1u l=9.7u                      ; 2.7 kohm, 20 uA of delta-Vbe current
xq_bgb bgb bg bgc vss npn13G2 Nx=1                       ; one unit
xr_bg2 bgc vss vss rppd w=1u l=26.8u                     ; 7.4 kohm, 2.76 times r1 for a flat output at 1.07 V
xm_bga bga bga vcc vcc sg13_lv_pmos w=4u l=2u            ; diode on the degenerated side
xm_bgb bgb bga vcc vcc sg13_lv_pmos w=4u l=2u            ; mirror, high gain node
xc_bg bgb vss cap_cmim w=8u l=8u                         ; 100 fF loop compensation
xq_bgf vcc bgb bg vss npn13G2 Nx=1                       ; follower onto the bases and the divider

* divide to 0.3 V
xr_bgd1 bg bg_1 vss rppd w=1u l=20u                      ; 5.5 kohm units, 27 uA through the follower
xr_bgd2 bg_1 bg_2 vss rppd w=1u l=20u                    ; divider unit
xr_bgd3 bg_2 bg_3 vss rppd w=1u l=20u                    ; divider unit
xr_bgd4 bg_3 bg_4 vss rppd w=1u l=20u                    ; divider unit
xr_bgd5 bg_4 bg_tap vss rppd w=1u l=20u                  ; divider unit
xr_bgd6 bg_tap bg_6 vss rppd w=1u l=20u                  ; two units of seven below the tap, 0.3 V
xr_bgd7 bg_6 vss vss rppd w=1u l=20u                     ; divider unit

* bandgap start-up
* The power-on pulse starts the cell within 20 ns of a common ramp. The leak into the gain node
* starts it from vcc alone in about 60 ns, whatever the order of the supplies.
xr_bgl vcc bgb vss rppd w=0.5u l=760u                    ; 400 kohm leak, under 2 uA at the working point
xr_kick por kick_b vss rppd w=1u l=72u                   ; 20 kohm base feed
xq_kick bga kick_b kick_e vss npn13G2 Nx=1               ; pulls the diode side down while por is high
xr_kick_e kick_e vss vss rppd w=1u l=72u                 ; 20 kohm, about 20 uA of kick

* error amplifier for the tail reference
xm_et_tail et_tail bm_p vdd vdd sg13_lv_pmos w=16u l=2u  ; 60 uA tail from the core
xm_et_ref et_m bg_tap et_tail vdd sg13_lv_pmos w=4u l=1u   ; pmos pair, inputs near 0.3 V
xm_et_fb et_out tr_s et_tail vdd sg13_lv_pmos w=4u l=1u  ; pmos pair
xm_et_md et_m et_m vss vss sg13_lv_nmos w=2u l=4u        ; long mirror load for gain
xm_et_mo et_out et_m vss vss sg13_lv_nmos w=2u l=4u      ; long mirror load for gain
xc_et et_out vss cap_cmim w=15u l=15u                    ; 0.34 pF dominant pole

* tail reference current at 250 uA
xm_vt tr_d et_out tr_s vss sg13_lv_nmos w=40u l=0.5u     ; 250 uA at 0.2 V overdrive
xr_tr tr_s vss vss rppd w=1u l=4.35u                     ; 1.2 kohm, same width as the unit emitter resistor

* cascode into the vcc domain
xr_cb1 vcc cas_b vss rppd w=1u l=100u                    ; 26 kohm, sets 1.5 V on the cascode base
xr_cb2 cas_b vss vss rppd w=1u l=150u                    ; 39 kohm
xq_cas tr_pd cas_b tr_d vss npn13G2 Nx=1                 ; keeps the lv sink under 0.7 V
xm_tr_pd tr_pd tr_pd vcc vcc sg13_lv_pmos w=80u l=1u     ; 250 uA diode on vcc, every terminal within 1 V
xm_tr_pm c_ref tr_pd vcc vcc sg13_lv_pmos w=80u l=1u     ; long channel, the mirror sees 0.3 V less drop

* replica tail and beta helper
xq_ref c_ref vbt e_ref vss npn13G2 Nx=1                  ; unit tail replica
xr_ref_e e_ref vss vss rppd w=1u l=3.5u                  ; unit emitter resistor
xq_help vcc c_ref vbt vss npn13G2 Nx=2                   ; follower for up to 200 uA of base current
xr_help vbt vss vss rppd w=1u l=7.8u                     ; 2.1 kohm, 0.5 mA follower bias
xc_comp c_ref vss cap_cmim w=26u l=26u                   ; 1 pF loop compensation
xc_vbt vbt vss cap_cmim w=36u l=36u                      ; 2 pF on vbt

* wire estimates
cw_vqf vq_f vss 3f
cw_iref iref vss 10f

.ends bias
