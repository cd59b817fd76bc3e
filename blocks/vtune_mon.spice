* Control voltage window monitor

.subckt vtune_mon vtune vctrl_low vctrl_high vdd vss

* threshold divider, 12 units
xr_top1 vdd top_1 vss rppd w=0.5u l=38u                  ; 20 kohm units, 5 uA in all
xr_top2 top_1 top_2 vss rppd w=0.5u l=38u                ; divider unit
xr_top3 top_2 top_3 vss rppd w=0.5u l=38u                ; divider unit
xr_top4 top_3 tap_high vss rppd w=0.5u l=38u             ; divider unit, tap at 8/12 of vdd
xr_mid1 tap_high mid_1 vss rppd w=0.5u l=38u             ; divider unit
xr_mid2 mid_1 mid_2 vss rppd w=0.5u l=38u                ; divider unit
xr_mid3 mid_2 mid_3 vss rppd w=0.5u l=38u                ; divider unit
xr_mid4 mid_3 mid_4 vss rppd w=0.5u l=38u                ; divider unit
xr_mid5 mid_4 tap_low vss rppd w=0.5u l=38u              ; divider unit, tap at 3/12 of vdd
xr_bot1 tap_low bot_1 vss rppd w=0.5u l=38u              ; divider unit
xr_bot2 bot_1 bot_2 vss rppd w=0.5u l=38u                ; divider unit
xr_bot3 bot_2 vss vss rppd w=0.5u l=38u                  ; divider unit

* bias current
xr_bias vdd nbias vss rppd w=0.5u l=190u                 ; 100 kohm, about 7 uA
xm_nbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u      ; diode
xm_pfeed pbias nbias vss vss sg13_lv_nmos w=1u l=2u      ; half current into the pmos diode
xm_pbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u      ; diode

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
xm_hi_ref hi_o tap_high hi_tail vss sg13_lv_nmos w=2u l=1u ; input pair
xm_hi_md hi_m hi_m vdd vdd sg13_lv_pmos w=4u l=2u        ; mirror
xm_hi_mo hi_o hi_m vdd vdd sg13_lv_pmos w=4u l=2u        ; mirror
xm_hi_gain hi_2 hi_o vdd vdd sg13_lv_pmos w=8u l=2u      ; twice the mirror for the doubled load current
xm_hi_load hi_2 nbias vss vss sg13_lv_nmos w=1u l=2u     ; 3.5 uA load
xi_hi vctrl_high hi_2 vdd vss sg13g2_inv_1

.ends vtune_mon
