* Cascoded charge pump

.subckt cp up upb dn dnb vcp en preset trim0 trim1 iref vdd vss

* reference input
* The pin is the gate of every pmos unit, so the bias sinks the unit current straight out of the mirror.
xm_ref ref_a iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2       ; pmos unit, 27.5 uA near 0.15 V overdrive
xm_ref_c iref vbpc ref_a vdd sg13_lv_pmos w=12u l=0.5u ng=2  ; unit cascode

* cascode gate bias
xm_pc vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=1u               ; narrow diode, leaves 0.2 V across the units
xr_pc vbpc vss vss rppd w=0.5u l=140u                        ; 73 kohm, about 6 uA
xr_nc vdd vbnc vss rppd w=0.5u l=50u                         ; 26 kohm, about 20 uA
xm_nc vbnc vbnc vss vss sg13_lv_nmos w=2u l=1u               ; quarter-width diode, leaves about 0.15 V across the units

* nmos unit reference for the amplifier tails
xm_tn_p tn_a iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2       ; pmos unit
xm_tn_pc vbn_ref vbpc tn_a vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; unit cascode
xm_tn_n vbn_ref vbn_ref vss vss sg13_lv_nmos w=4u l=1u       ; nmos unit diode

* up sources, three fixed units and trim units of one and two
xm_up_s up_a iref vdd vdd sg13_lv_pmos w=144u l=1u ng=24     ; three units of four reference devices, 110 uA each
xm_up_c up_b vbpc up_a vdd sg13_lv_pmos w=144u l=0.5u ng=24  ; three unit cascodes
xm_up_t pu vss up_b vdd sg13_lv_pmos w=24u l=0.13u ng=12     ; always on, matches the trim switches
xm_up0_s up0_a iref vdd vdd sg13_lv_pmos w=48u l=1u ng=8     ; trim0 unit
xm_up0_c up0_b vbpc up0_a vdd sg13_lv_pmos w=48u l=0.5u ng=8 ; unit cascode
xm_up0_t pu trim0_b up0_b vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; trim0 switch, 2 um a reference device
xm_up1_s up1_a iref vdd vdd sg13_lv_pmos w=96u l=1u ng=16    ; trim1, two units
xm_up1_c up1_b vbpc up1_a vdd sg13_lv_pmos w=96u l=0.5u ng=16 ; two unit cascodes
xm_up1_t pu trim1_b up1_b vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; trim1 switch

* down sinks, same grouping
xm_dn_s dn_a vbn vss vss sg13_lv_nmos w=96u l=1u ng=24       ; three nmos units, 8 um a reference device keeps the sink near weak inversion
xm_dn_c dn_b vbnc dn_a vss sg13_lv_nmos w=96u l=0.5u ng=24   ; three unit cascodes
xm_dn_t pd vdd dn_b vss sg13_lv_nmos w=12u l=0.13u ng=12     ; always on, matches the trim switches
xm_dn0_s dn0_a vbn vss vss sg13_lv_nmos w=32u l=1u ng=8      ; trim0 unit
xm_dn0_c dn0_b vbnc dn0_a vss sg13_lv_nmos w=32u l=0.5u ng=8 ; unit cascode
xm_dn0_t pd trim0 dn0_b vss sg13_lv_nmos w=4u l=0.13u ng=4   ; trim0 switch, 1 um a reference device
xm_dn1_s dn1_a vbn vss vss sg13_lv_nmos w=64u l=1u ng=16     ; trim1, two units
xm_dn1_c dn1_b vbnc dn1_a vss sg13_lv_nmos w=64u l=0.5u ng=16 ; two unit cascodes
xm_dn1_t pd trim1 dn1_b vss sg13_lv_nmos w=8u l=0.13u ng=8   ; trim1 switch

* trim and enable inverters
xinv_t0 trim0_b trim0 vdd vss sg13g2_inv_1
xinv_t1 trim1_b trim1 vdd vss sg13g2_inv_1
xinv_en en_b en vdd vss sg13g2_inv_1
xinv_pr preset_b preset vdd vss sg13g2_inv_1

* steering gates
* Holdover steers both sources into the dummy node, so they stay on and keep their bias.
* The dummy switches take the trailing complements (upb, dnb) through the same gate type as the main
* switches, and every switch gate is driven by an inverter so that all four see the same edge. The up
* side carries one more inverter for its polarity on both of its switches.
xg_up_main up_main_b up en vdd vss sg13g2_nand2_1
xi_up_main1 up_main up_main_b vdd vss sg13g2_inv_1
xi_up_main2 sw_up_main up_main vdd vss sg13g2_inv_2
xg_up_dummy up_dummy_b upb en_b vdd vss sg13g2_nor2_1
xi_up_dummy1 up_dummy up_dummy_b vdd vss sg13g2_inv_1
xi_up_dummy2 sw_up_dummy up_dummy vdd vss sg13g2_inv_2
xg_dn_main dn_main_b dn en vdd vss sg13g2_nand2_1
xi_dn_main sw_dn_main dn_main_b vdd vss sg13g2_inv_2
xg_dn_dummy dn_dummy_b dnb en_b vdd vss sg13g2_nor2_1
xi_dn_dummy sw_dn_dummy dn_dummy_b vdd vss sg13g2_inv_2

* steering switches
* The pmos switches sit in a well tied to pu. A well at vdd raises their threshold so far that pu
* stands 0.2 to 0.4 V above vcp and swings with every pulse.
xm_sw_up pu sw_up_main vcp pu sg13_lv_pmos w=32u l=0.13u ng=8      ; own well on pu, 1.5x trim current at 60 mV drop
xm_sw_upd pu sw_up_dummy dummy pu sg13_lv_pmos w=32u l=0.13u ng=8  ; matches the main switch
xm_sw_dn pd sw_dn_main vcp vss sg13_lv_nmos w=16u l=0.13u ng=8     ; 1.5x trim current at 60 mV drop
xm_sw_dnd pd sw_dn_dummy dummy vss sg13_lv_nmos w=16u l=0.13u ng=8 ; matches the main switch

* replica branch at one unit
xm_rep_ps rep_a iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2     ; pmos unit
xm_rep_pc rep_b vbpc rep_a vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; unit cascode
xm_rep_pt rep_c vss rep_b vdd sg13_lv_pmos w=2u l=0.13u       ; trim switch copy
xm_rep_pw rep_mid vss rep_c rep_c sg13_lv_pmos w=2u l=0.13u   ; unit share of the steering switch at 1x trim
xm_rep_nw rep_mid vdd rep_d vss sg13_lv_nmos w=1u l=0.13u     ; unit share of the steering switch at 1x trim
xm_rep_nt rep_d vdd rep_e vss sg13_lv_nmos w=1u l=0.13u       ; trim switch copy
xm_rep_nc rep_e vbnc rep_f vss sg13_lv_nmos w=8u l=0.5u ng=2  ; unit cascode
xm_rep_ns rep_f vbn vss vss sg13_lv_nmos w=8u l=1u ng=2       ; nmos unit
xc_rep rep_mid vss cap_cmim w=36u l=36u                       ; 2 pF, dominant pole of the replica loop

* replica amplifier
* The amplifier steers a pmos unit into the vbn diode instead of driving vbn itself, so its output
* sits near 0.6 V, where both input pairs keep their headroom over the whole control window.
xm_ra_pt ra_pt iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2      ; one unit tail
xm_ra_p1 ra_pm vcp ra_pt vdd sg13_lv_pmos w=8u l=0.5u         ; pmos pair, covers the low half
xm_ra_p2 ra_out rep_mid ra_pt vdd sg13_lv_pmos w=8u l=0.5u    ; pmos pair
xm_ra_pm1 ra_pm ra_pm vss vss sg13_lv_nmos w=2u l=1u          ; nmos mirror
xm_ra_pm2 ra_out ra_pm vss vss sg13_lv_nmos w=2u l=1u         ; nmos mirror
xm_ra_nt ra_nt vbn_ref vss vss sg13_lv_nmos w=4u l=1u         ; one unit tail
xm_ra_n1 ra_nm vcp ra_nt vss sg13_lv_nmos w=4u l=0.5u         ; nmos pair, covers the high half
xm_ra_n2 ra_out rep_mid ra_nt vss sg13_lv_nmos w=4u l=0.5u    ; nmos pair
xm_ra_nm1 ra_nm ra_nm vdd vdd sg13_lv_pmos w=6u l=1u          ; pmos mirror
xm_ra_nm2 ra_out ra_nm vdd vdd sg13_lv_pmos w=6u l=1u         ; pmos mirror
xr_ra_z ra_out ra_c vss rppd w=1u l=7.4u                      ; 2 kohm, zero of the replica loop
xc_ra ra_c vdd cap_cmim w=73u l=73u                           ; 8 pF, dominant pole
xm_vbn_p vbn ra_out vdd vdd sg13_lv_pmos w=12u l=1u ng=2      ; pmos unit into the diode
xm_vbn_d vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2          ; nmos unit diode

* dummy node buffer
xm_ba_pt ba_pt iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2      ; one unit tail
xm_ba_p1 ba_pm vcp ba_pt vdd sg13_lv_pmos w=8u l=0.5u         ; pmos pair
xm_ba_p2 dummy dummy ba_pt vdd sg13_lv_pmos w=8u l=0.5u       ; pmos pair, unity feedback
xm_ba_pm1 ba_pm ba_pm vss vss sg13_lv_nmos w=2u l=1u          ; nmos mirror
xm_ba_pm2 dummy ba_pm vss vss sg13_lv_nmos w=2u l=1u          ; nmos mirror
xm_ba_nt ba_nt vbn_ref vss vss sg13_lv_nmos w=4u l=1u         ; one unit tail
xm_ba_n1 ba_nm vcp ba_nt vss sg13_lv_nmos w=4u l=0.5u         ; nmos pair
xm_ba_n2 dummy dummy ba_nt vss sg13_lv_nmos w=4u l=0.5u       ; nmos pair, unity feedback
xm_ba_nm1 ba_nm ba_nm vdd vdd sg13_lv_pmos w=6u l=1u          ; pmos mirror
xm_ba_nm2 dummy ba_nm vdd vdd sg13_lv_pmos w=6u l=1u          ; pmos mirror
xc_dummy dummy vss cap_cmim w=52u l=52u                       ; 4 pF holds a 440 uA pulse kick near 40 mV

* preset to mid supply
xm_pre_p pre_a preset_b vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6   ; 30 ohm, small beside 300 ohm
xr_pre_p pre_a vcp vss rppd w=4u l=4.3u                           ; 300 ohm
xr_pre_n vcp pre_b vss rppd w=4u l=4.3u                           ; 300 ohm
xm_pre_n pre_b preset vss vss sg13_lv_nmos w=12u l=0.13u ng=3     ; 30 ohm, matches the pmos

* wire estimates
cw_pu pu vss 3f                ; wire estimate
cw_pd pd vss 3f                ; wire estimate
cw_dummy dummy vss 5f          ; wire estimate

.ends cp
