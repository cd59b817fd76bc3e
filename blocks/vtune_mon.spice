* Control voltage window monitor

.subckt vtune_mon vtune vctrl_low vctrl_high th_09 th_05 th_01 vdd vss

* bias current
xr_bias vdd nbias vss rppd w=0.5u l=190u                 ; 100 kohm, about 7 uA
xm_nbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u      ; diode
xm_pfeed pbias nbias vss vss sg13_lv_nmos w=1u l=2u      ; half current into the pmos diode
xm_pbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u      ; diode

* bandgap core
* The thresholds come from a current that is flat over temperature, the sum of a delta-Vbe current
* through r2 and a Vbe current through r1, mirrored into a tapped string of the same resistor.
xm_bg_a bg_a bg_g vdd vdd sg13_lv_pmos w=80u l=4u        ; weak inversion, lifts the gate node over the nmos pair
xm_bg_b bg_b bg_g vdd vdd sg13_lv_pmos w=80u l=4u        ; mirror
xm_bg_o bg_o bg_g vdd vdd sg13_lv_pmos w=80u l=4u        ; mirror into the threshold string
xq_bg_a vss vss bg_a pnpMPA                              ; one unit
xq_bg_b1 vss vss bg_e pnpMPA                             ; eight units for 54 mV of delta-Vbe
xq_bg_b2 vss vss bg_e pnpMPA                             ; second of eight
xq_bg_b3 vss vss bg_e pnpMPA                             ; third of eight
xq_bg_b4 vss vss bg_e pnpMPA                             ; fourth of eight
xq_bg_b5 vss vss bg_e pnpMPA                             ; fifth of eight
xq_bg_b6 vss vss bg_e pnpMPA                             ; sixth of eight
xq_bg_b7 vss vss bg_e pnpMPA                             ; seventh of eight
xq_bg_b8 vss vss bg_e pnpMPA                             ; eighth of eight
xr_bg_r2 bg_b bg_e vss rppd w=0.5u l=51u                 ; 27 kohm, 2 uA of delta-Vbe current
xr_bg_a bg_a bg_at vss rppd w=0.5u l=110u                ; upper quarter of r1, which is 231 kohm, 8.5 times r2 for a flat current
xr_bg_at bg_at vss vss rppd w=0.5u l=329u               ; lower three quarters of r1
xr_bg_b bg_b bg_bt vss rppd w=0.5u l=110u                ; matches the a side
xr_bg_bt bg_bt vss vss rppd w=0.5u l=329u               ; matches the a side

* bandgap amplifier
* The nmos pair compares taps at three quarters of each r1, which keeps it in saturation below the
* mirror's gate at the slow corner and -40 C. Its tail is a copy of the core current and its pmos load
* runs at the mirror's current density, so the output rests at the mirror's own gate voltage over
* supply and temperature, and the modest gain leaves no systematic offset.
xm_bg_t bg_t bg_g vdd vdd sg13_lv_pmos w=80u l=4u        ; mirror into the tail reference
xm_bt_d bg_t bg_t vss vss sg13_lv_nmos w=2u l=4u         ; tail reference diode
xm_ba_t ba_t bg_t vss vss sg13_lv_nmos w=2u l=4u         ; tail at the core current
xm_ba_p ba_m bg_bt ba_t vss sg13_lv_nmos w=8u l=4u       ; nmos pair, b side on the mirror diode
xm_ba_n bg_g bg_at ba_t vss sg13_lv_nmos w=8u l=4u       ; nmos pair, long for gain
xm_ba_md ba_m ba_m vdd vdd sg13_lv_pmos w=40u l=4u       ; half the core current at the mirror's density
xm_ba_mo bg_g ba_m vdd vdd sg13_lv_pmos w=40u l=4u       ; matches the diode
xc_bg bg_g vdd cap_cmim w=18.3u l=18.3u                  ; 0.5 pF, dominant pole

* bandgap start-up
xm_su_pull su vss vdd vdd sg13_lv_pmos w=0.5u l=10u      ; weak pull-up
xm_su_sense su bg_a vss vss sg13_lv_nmos w=2u l=0.5u     ; clears su once the core runs
xm_su_kick bg_g su vss vss sg13_lv_nmos w=0.5u l=1u      ; pulls the mirror on from the zero state

* threshold string, 16 units
xr_th01 bg_o th_01 vss rppd w=0.5u l=18.15u                ; 9.5 kohm units, 0.8 V at the top
xr_th02 th_01 th_02 vss rppd w=0.5u l=18.15u               ; string unit
xr_th03 th_02 th_03 vss rppd w=0.5u l=18.15u               ; string unit
xr_th04 th_03 th_04 vss rppd w=0.5u l=18.15u               ; string unit
xr_th05 th_04 th_05 vss rppd w=0.5u l=18.15u               ; string unit
xr_th06 th_05 th_06 vss rppd w=0.5u l=18.15u               ; string unit
xr_th07 th_06 th_07 vss rppd w=0.5u l=18.15u               ; string unit
xr_th08 th_07 th_08 vss rppd w=0.5u l=18.15u               ; string unit
xr_th09 th_08 th_09 vss rppd w=0.5u l=18.15u               ; string unit
xr_th10 th_09 tap_low vss rppd w=0.5u l=18.15u             ; string unit, tap at 6/16 of the top
xr_th11 tap_low th_11 vss rppd w=0.5u l=18.15u             ; string unit
xr_th12 th_11 th_12 vss rppd w=0.5u l=18.15u               ; string unit
xr_th13 th_12 th_13 vss rppd w=0.5u l=18.15u               ; string unit
xr_th14 th_13 th_14 vss rppd w=0.5u l=18.15u               ; string unit
xr_th15 th_14 th_15 vss rppd w=0.5u l=18.15u               ; string unit
xr_th16 th_15 vss vss rppd w=0.5u l=18.15u                 ; string unit

* low comparator, pmos pair for inputs near 0.3 V
xm_lo_tail lo_tail pbias vdd vdd sg13_lv_pmos w=4u l=2u  ; 3.5 uA
xm_lo_in lo_m vtune lo_tail vdd sg13_lv_pmos w=4u l=1u   ; input pair
xm_lo_ref lo_o tap_low lo_tail vdd sg13_lv_pmos w=4u l=1u ; input pair
xm_lo_md lo_m lo_m vss vss sg13_lv_nmos w=1u l=2u        ; mirror
xm_lo_mo lo_o lo_m vss vss sg13_lv_nmos w=1u l=2u        ; mirror
xm_lo_gain lo_2 lo_o vss vss sg13_lv_nmos w=2u l=2u      ; twice the mirror for the doubled load current
xm_lo_load lo_2 pbias vdd vdd sg13_lv_pmos w=4u l=2u     ; 3.5 uA load
xb_lo vctrl_low lo_2 vdd vss sg13g2_buf_1

* high comparator, nmos pair for inputs near 0.8 V
xm_hi_tail hi_tail nbias vss vss sg13_lv_nmos w=1u l=2u  ; 3.5 uA
xm_hi_in hi_m vtune hi_tail vss sg13_lv_nmos w=2u l=1u   ; input pair
xm_hi_ref hi_o bg_o hi_tail vss sg13_lv_nmos w=2u l=1u   ; input pair
xm_hi_md hi_m hi_m vdd vdd sg13_lv_pmos w=4u l=2u        ; mirror
xm_hi_mo hi_o hi_m vdd vdd sg13_lv_pmos w=4u l=2u        ; mirror
xm_hi_gain hi_2 hi_o vdd vdd sg13_lv_pmos w=8u l=2u      ; twice the mirror for the doubled load current
xm_hi_load hi_2 nbias vss vss sg13_lv_nmos w=1u l=2u     ; 3.5 uA load
xi_hi vctrl_high hi_2 vdd vss sg13g2_inv_1

.ends vtune_mon
