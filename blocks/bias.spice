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
xr_div1 vdd div_1 vss rppd w=1u l=40u                    ; 10.5 kohm units, 29 uA
xr_div2 div_1 div_2 vss rppd w=1u l=40u                  ; divider unit
xr_div3 div_2 vq vss rppd w=1u l=40u                     ; divider unit
xr_div4 vq vss vss rppd w=1u l=40u                       ; divider unit

* error amplifier for the pump reference
xm_ea_tail ea_tail bm_p vdd vdd sg13_lv_pmos w=16u l=2u  ; 60 uA tail from the core
xm_ea_ref ea_m vq ea_tail vdd sg13_lv_pmos w=4u l=1u     ; pmos pair, inputs near 0.3 V
xm_ea_fb ea_out vx ea_tail vdd sg13_lv_pmos w=4u l=1u    ; pmos pair
xm_ea_md ea_m ea_m vss vss sg13_lv_nmos w=2u l=4u        ; long mirror load for gain
xm_ea_mo ea_out ea_m vss vss sg13_lv_nmos w=2u l=4u      ; long mirror load for gain
xc_ea ea_out vss cap_cmim w=15u l=15u                    ; 0.34 pF dominant pole

* pump reference current, sunk from the pump's iref pin
xm_vi iref ea_out vx vss sg13_lv_nmos w=10u l=0.5u       ; 28 uA at 0.2 V overdrive
xr_ref1 vx ref_1 vss rppd w=2u l=10.115u                 ; eight copies of the R1 strip, 10.8 kohm, 28 uA a reference device
xr_ref2 ref_1 ref_2 vss rppd w=2u l=10.115u              ; R1 strip
xr_ref3 ref_2 ref_3 vss rppd w=2u l=10.115u              ; R1 strip
xr_ref4 ref_3 ref_4 vss rppd w=2u l=10.115u              ; R1 strip
xr_ref5 ref_4 ref_5 vss rppd w=2u l=10.115u              ; R1 strip
xr_ref6 ref_5 ref_6 vss rppd w=2u l=10.115u              ; R1 strip
xr_ref7 ref_6 ref_7 vss rppd w=2u l=10.115u              ; R1 strip
xr_ref8 ref_7 vss vss rppd w=2u l=10.115u                ; R1 strip

* error amplifier for the tail reference
xm_et_tail et_tail bm_p vdd vdd sg13_lv_pmos w=16u l=2u  ; 60 uA tail from the core
xm_et_ref et_m vq et_tail vdd sg13_lv_pmos w=4u l=1u     ; pmos pair, inputs near 0.3 V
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

.ends bias
