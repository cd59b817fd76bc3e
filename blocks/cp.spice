* Cascoded charge pump

.subckt cp up upb dn dnb vcp en preset preset_sel0 preset_sel1 trim0 trim1
+ level_low level_mid level_high iref ready vdd vss

* reference input
* The pin is the gate of every pmos unit, so the bias sinks the unit current straight out of the mirror.
xm_ref ref_a iref vdd vdd sg13_lv_pmos w=48u l=1u ng=8       ; pmos unit, 110 uA near 0.15 V overdrive
xm_ref_c iref vbpc ref_a vdd sg13_lv_pmos w=96u l=0.3u ng=16 ; unit cascode, twice the source width at l=0.3u for a low saturation voltage

* cascode gate bias
xm_pc vbpc vbpc vdd vdd sg13_lv_pmos w=16u l=1u              ; 1.6 times the unit density, leaves 0.18 V across the units
xr_pc vbpc vss vss rppd w=1u l=33u                           ; 9 kohm, 50 to 60 uA settles the cascode gates in a few ns
xr_nc vdd vbnc vss rppd w=0.5u l=25u                         ; 13 kohm, about 40 uA
xm_nc vbnc vbnc vss vss sg13_lv_nmos w=4u l=1u               ; three times the unit density, leaves about 0.15 V across the units

* quarter-unit nmos reference for the amplifier tails
xm_tn_p tn_a iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2       ; quarter of a pmos unit, 27.5 uA
xm_tn_pc vbn_ref vbpc tn_a vdd sg13_lv_pmos w=24u l=0.3u ng=4 ; its cascode, unit cascode density
xm_tn_n vbn_ref vbn_ref vss vss sg13_lv_nmos w=4u l=1u       ; tail diode, half the sink density for headroom

* up sources, three fixed units and trim units of one and three
* At vcp 0.8 V and vdd 1.14 V the source, cascode and two switches share 0.34 V. The cascodes are
* wide and short and the series switches three times the steering density, so every source stays
* saturated there and the current is flat to vcp within about 1 %.
xm_up_s up_a iref vdd vdd sg13_lv_pmos w=144u l=1u ng=24     ; three units
xm_up_c up_b vbpc up_a vdd sg13_lv_pmos w=288u l=0.3u ng=48 ; three unit cascodes
xm_up_t pu vss up_b vdd sg13_lv_pmos w=72u l=0.13u ng=18    ; always on, matches the trim switches, under 20 mV drop
xm_up0_s up0_a iref vdd vdd sg13_lv_pmos w=48u l=1u ng=8     ; trim0 unit
xm_up0_c up0_b vbpc up0_a vdd sg13_lv_pmos w=96u l=0.3u ng=16 ; unit cascode
xm_up0_t pu trim0_b up0_b vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; trim0 switch, 24 um a unit
xm_up1_s up1_a iref vdd vdd sg13_lv_pmos w=144u l=1u ng=24   ; trim1, three units, so the top code reaches 1.75x where Kvco is lowest
xm_up1_c up1_b vbpc up1_a vdd sg13_lv_pmos w=288u l=0.3u ng=48 ; three unit cascodes
xm_up1_t pu trim1_b up1_b vdd sg13_lv_pmos w=72u l=0.13u ng=18 ; trim1 switch

* down sinks, same grouping
xm_dn_s dn_a vbn vss vss sg13_lv_nmos w=96u l=1u ng=24       ; three units, 32 um each keeps the sink near weak inversion
xm_dn_c dn_b vbnc dn_a vss sg13_lv_nmos w=96u l=0.5u ng=24   ; three unit cascodes
xm_dn_t pd vdd dn_b vss sg13_lv_nmos w=36u l=0.13u ng=18    ; always on, matches the trim switches, keeps the sinks saturated at 0.3 V
xm_dn0_s dn0_a vbn vss vss sg13_lv_nmos w=32u l=1u ng=8      ; trim0 unit
xm_dn0_c dn0_b vbnc dn0_a vss sg13_lv_nmos w=32u l=0.5u ng=8 ; unit cascode
xm_dn0_t pd trim0 dn0_b vss sg13_lv_nmos w=12u l=0.13u ng=6  ; trim0 switch, 12 um a unit
xm_dn1_s dn1_a vbn vss vss sg13_lv_nmos w=96u l=1u ng=24     ; trim1, three units
xm_dn1_c dn1_b vbnc dn1_a vss sg13_lv_nmos w=96u l=0.5u ng=24 ; three unit cascodes
xm_dn1_t pd trim1 dn1_b vss sg13_lv_nmos w=36u l=0.13u ng=18 ; trim1 switch

* trim and enable inverters
xinv_t0 trim0_b trim0 vdd vss sg13g2_inv_1
xinv_t1 trim1_b trim1 vdd vss sg13g2_inv_1
xinv_en en_b en vdd vss sg13g2_inv_1
xinv_pr preset_b preset vdd vss sg13g2_inv_1

* steering gates
* Every switch gate is driven by one two-input gate and two inverters from one of the four phase
* detector outputs, which arrive together. The pmos main switch and the nmos dummy switch take the
* true signals through a nand2, the nmos main switch and the pmos dummy switch take the complements
* through a nor2, so up and down turn on and off through mirrored edges of the same depth. Holdover
* (en low) turns both main switches off and both dummy switches on.
* The middle stage turns each switch off through one weak device, so the off edge trails the on
* edge by 20 to 60 ps and the switch that turns on conducts before its partner turns off. With a
* gap between them pu and pd float, the sources swing them by 0.1 to 0.2 V, and the charge they
* return through the main switches gave 9 to 18 ps of static offset. The last stage is fast both
* ways. A slow last stage kept both switches on for 150 to 250 ps of every pulse, and the vcp ripple
* then steered a quarter of the charge into the dummy branch, so at ff_cold the pump delivered 0.74
* of Icp for each ps of phase error.
xg_up_main up_main_1 up en vdd vss sg13g2_nand2_1
xm_up_main1_p up_main_2 up_main_1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; inv_1 pull-up, turns the switch on
xm_up_main1_n up_main_2 up_main_1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; 0.4 of inv_1, delays the turn-off
xi_up_main2 sw_up_main up_main_2 vdd vss sg13g2_inv_4
xg_up_dummy up_dummy_1 upb en_b vdd vss sg13g2_nor2_1
xm_up_dummy1_p up_dummy_2 up_dummy_1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; as the main driver
xm_up_dummy1_n up_dummy_2 up_dummy_1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as the main driver
xi_up_dummy2 sw_up_dummy up_dummy_2 vdd vss sg13g2_inv_4
xg_dn_main dn_main_1 dnb en_b vdd vss sg13g2_nor2_1
xm_dn_main1_p dn_main_2 dn_main_1 vdd vdd sg13_lv_pmos w=0.58u l=0.13u ; delays the turn-off, sized to center the static offset over vcp 0.35 to 0.75 V
xm_dn_main1_n dn_main_2 dn_main_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ; inv_1 pull-down, turns the switch on
xi_dn_main2 sw_dn_main dn_main_2 vdd vss sg13g2_inv_4
xg_dn_dummy dn_dummy_1 dn en vdd vss sg13g2_nand2_1
xm_dn_dummy1_p dn_dummy_2 dn_dummy_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; half the inv_1 pull-up, delays the turn-off
xm_dn_dummy1_n dn_dummy_2 dn_dummy_1 vss vss sg13_lv_nmos w=0.74u l=0.13u ; as the main driver
xi_dn_dummy2 sw_dn_dummy dn_dummy_2 vdd vss sg13g2_inv_4

* steering switches
* The pmos switches sit in a well tied to pu. A well at vdd raises their threshold so far that pu
* stands 0.2 to 0.4 V above vcp and swings with every pulse.
xm_sw_up pu sw_up_main vcp pu sg13_lv_pmos w=32u l=0.13u ng=8      ; own well on pu, keeps pu within about 0.2 V of vcp at the 1.75x trim
xm_sw_upd pu sw_up_dummy dummy pu sg13_lv_pmos w=32u l=0.13u ng=8  ; matches the main switch
xm_sw_dn pd sw_dn_main vcp vss sg13_lv_nmos w=32u l=0.13u ng=8     ; as wide as the pmos, so their gate overlap charges cancel at vcp
xm_sw_dnd pd sw_dn_dummy dummy vss sg13_lv_nmos w=32u l=0.13u ng=8 ; matches the main switch

* replica branch at a quarter unit
xm_rep_ps rep_a iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2     ; quarter of a pmos unit
xm_rep_pc rep_b vbpc rep_a vdd sg13_lv_pmos w=24u l=0.3u ng=4 ; its cascode, unit cascode density
xm_rep_pt rep_c vss rep_b vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; trim switch at the same density
xm_rep_pw rep_mid vss rep_c rep_c sg13_lv_pmos w=2u l=0.13u   ; steering switch at the 1x trim density
xm_rep_nw rep_mid vdd rep_d vss sg13_lv_nmos w=2u l=0.13u     ; steering switch at the 1x trim density
xm_rep_nt rep_d vdd rep_e vss sg13_lv_nmos w=3u l=0.13u ng=2  ; trim switch at the same density
xm_rep_nc rep_e vbnc rep_f vss sg13_lv_nmos w=8u l=0.5u ng=2  ; quarter-unit cascode
xm_rep_ns rep_f vbn vss vss sg13_lv_nmos w=8u l=1u ng=2       ; quarter of an nmos unit
xr_rep rep_mid vcp vss rppd w=0.5u l=76u                       ; 40 kohm turns a current error into a voltage, no second integrator

* replica amplifier
* The amplifier trims the last quarter of the unit current into the vbn diode. Three quarters come
* straight from iref, so vbn is close to its final value as soon as iref is, and the trim device's
* lower gain lets the compensation node be four times smaller. The amplifier's offset appears across
* the 40 kohm replica resistor as a current error of 0.1 % for each mV, so the resistor is as large
* as the loop's damping allows.
* The output rests at the level of a pmos unit diode, as does the nmos pair's mirror. A plain nmos
* mirror for the pmos pair would sit 0.3 V lower and give 4 to 8 mV of offset at the low end of the
* window, so both pmos pair halves run into matched cascoded nmos loads and the replica half is
* turned around into a pmos diode at the unit density.
xm_ra_pt ra_pt iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2      ; quarter-unit tail
xm_ra_p1 ra_pa vcp ra_pt vdd sg13_lv_pmos w=8u l=0.5u        ; pmos pair, covers the low half
xm_ra_p2 ra_pb rep_mid ra_pt vdd sg13_lv_pmos w=8u l=0.5u     ; pmos pair
xm_ra_pa ra_pax ra_pa vss vss sg13_lv_nmos w=4u l=1u          ; vcp half load at the sink density
xm_ra_pac ra_pa vbnc ra_pax vss sg13_lv_nmos w=4u l=0.5u      ; cascode on vbnc, holds the load at the sinks' drain voltage
xm_ra_pb ra_pbx ra_pb vss vss sg13_lv_nmos w=4u l=1u          ; replica half load, same as the vcp half
xm_ra_pbc ra_pb vbnc ra_pbx vss sg13_lv_nmos w=4u l=0.5u      ; cascode, as the vcp half
xm_ra_pf ra_pfx ra_pa vss vss sg13_lv_nmos w=4u l=1u          ; sinks the vcp half from the output
xm_ra_pfc ra_out vbnc ra_pfx vss sg13_lv_nmos w=4u l=0.5u     ; cascode, the output swing stays off the mirror
xm_ra_pt1 ra_ptx ra_pb vss vss sg13_lv_nmos w=4u l=1u        ; turns the replica half around
xm_ra_pt1c ra_pd vbnc ra_ptx vss sg13_lv_nmos w=4u l=0.5u    ; cascode of the turning device
xm_ra_pd ra_pd ra_pd vdd vdd sg13_lv_pmos w=6u l=1u          ; pmos diode at the unit density
xm_ra_pe ra_out ra_pd vdd vdd sg13_lv_pmos w=6u l=1u         ; sources the replica half into the output
xm_ra_nt ra_nt vbn_ref vss vss sg13_lv_nmos w=4u l=1u         ; quarter-unit tail
xm_ra_n1 ra_nm vcp ra_nt vss sg13_lv_nmos w=4u l=0.5u         ; nmos pair, covers the high half
xm_ra_n2 ra_out rep_mid ra_nt vss sg13_lv_nmos w=4u l=0.5u    ; nmos pair
xm_ra_nm1 ra_nm ra_nm vdd vdd sg13_lv_pmos w=6u l=1u          ; pmos mirror
xm_ra_nm2 ra_out ra_nm vdd vdd sg13_lv_pmos w=6u l=1u         ; pmos mirror
xr_ra_z ra_out ra_c vss rppd w=1u l=11.1u                     ; 3 kohm, zero of the replica loop, damps it with the 40 kohm replica node
xc_ra ra_c vdd cap_cmim w=36u l=36u                           ; 2 pF, dominant pole
* vbn diode
* The feeds and the diode are cascoded like the units, so vbn copies the sinks at their own drain
* voltage and the amplifier trims only a few percent, within 25 mV of its nominal output.
xm_vbn_f vbn_y iref vdd vdd sg13_lv_pmos w=36u l=1u ng=6       ; three quarters of a unit, fixed
xm_vbn_p vbn_y ra_out vdd vdd sg13_lv_pmos w=12u l=1u ng=2     ; last quarter, trimmed by the amplifier
xm_vbn_pc vbn vbpc vbn_y vdd sg13_lv_pmos w=96u l=0.3u ng=16   ; unit cascode for both feeds
xm_vbn_d vbn_x vbn vss vss sg13_lv_nmos w=32u l=1u ng=8        ; a whole unit keeps the vbn pole above the loop's crossover
xm_vbn_c vbn vbnc vbn_x vss sg13_lv_nmos w=32u l=0.5u ng=8     ; unit cascode, the diode sees the sinks' drain voltage

* start-up timer
* For the first 20 ns the compensation node is held at iref, which sets the trim device to its nominal
* quarter unit, and the replica output is held at vcp. ready rises about 12 ns after the release, once
* the amplifier has trimmed the rest.
xr_st vdd st_rc vss rppd w=0.5u l=100u                        ; 53 kohm
xc_st st_rc vss cap_cmim w=18.3u l=18.3u                      ; 0.5 pF, release after about 20 ns
xi_st1 start st_rc vdd vss sg13g2_inv_1
xi_st2 start_b start vdd vss sg13g2_inv_1
xr_rd start_b rd_rc vss rppd w=0.5u l=60u                     ; 32 kohm
xc_rd rd_rc vss cap_cmim w=18.3u l=18.3u                      ; 0.5 pF, ready about 12 ns after the release
xi_rd1 rd_b rd_rc vdd vss sg13g2_inv_1
xi_rd2 ready rd_b vdd vss sg13g2_inv_2

* start-up holds
xm_hc_n ra_c start iref vss sg13_lv_nmos w=4u l=0.13u         ; holds the 2 pF node against the tail current
xm_hc_p ra_c start_b iref vdd sg13_lv_pmos w=8u l=0.13u       ; carries the hold near 0.6 V at the low supply
xm_ho_n ra_out start iref vss sg13_lv_nmos w=4u l=0.13u       ; bypasses the zero resistor
xm_ho_p ra_out start_b iref vdd sg13_lv_pmos w=8u l=0.13u     ; pmos half of the hold
xm_hm_n rep_mid start vcp vss sg13_lv_nmos w=2u l=0.13u       ; replica output to vcp
xm_hm_p rep_mid start_b vcp vdd sg13_lv_pmos w=4u l=0.13u     ; pmos half of the hold

* dummy node buffer
* Away from lock one whole source runs into the dummy node for most of a cycle, so the buffer drives
* it through 20x mirrors of all four pair halves. The output is the difference of the two halves of
* each pair, so it rests at vcp whatever the two tails carry. Each 20x output has the finger width of
* its diode: 10 um fingers beside a 2 um diode set the dummy node 25 mV below vcp, and pu and pd then
* shared charge with vcp at every pulse.
xm_ba_pt ba_pt iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2      ; quarter-unit tail
xm_ba_p1 ba_pa vcp ba_pt vdd sg13_lv_pmos w=8u l=0.5u         ; pmos pair, covers the low half
xm_ba_p2 ba_pb dummy ba_pt vdd sg13_lv_pmos w=8u l=0.5u       ; pmos pair
xm_ba_pa ba_pa ba_pa vss vss sg13_lv_nmos w=2u l=1u           ; diode of the vcp half
xm_ba_pao dummy ba_pa vss vss sg13_lv_nmos w=40u l=1u ng=20   ; 20x, sinks when vcp is below the dummy node
xm_ba_pb ba_pb ba_pb vss vss sg13_lv_nmos w=2u l=1u           ; diode of the dummy half
xm_ba_pbt ba_pf ba_pb vss vss sg13_lv_nmos w=2u l=1u          ; turns the dummy half around
xm_ba_pf ba_pf ba_pf vdd vdd sg13_lv_pmos w=6u l=1u           ; pmos diode of the turned half
xm_ba_pfo dummy ba_pf vdd vdd sg13_lv_pmos w=120u l=1u ng=20  ; 20x, sources, 6 um fingers as its diode
xm_ba_nt ba_nt vbn_ref vss vss sg13_lv_nmos w=4u l=1u         ; quarter-unit tail
xm_ba_n1 ba_na vcp ba_nt vss sg13_lv_nmos w=4u l=0.5u         ; nmos pair, covers the high half
xm_ba_n2 ba_nb dummy ba_nt vss sg13_lv_nmos w=4u l=0.5u       ; nmos pair
xm_ba_na ba_na ba_na vdd vdd sg13_lv_pmos w=6u l=1u           ; diode of the vcp half
xm_ba_nao dummy ba_na vdd vdd sg13_lv_pmos w=120u l=1u ng=20  ; 20x, sources when vcp is above the dummy node
xm_ba_nb ba_nb ba_nb vdd vdd sg13_lv_pmos w=6u l=1u           ; diode of the dummy half
xm_ba_nbt ba_nf ba_nb vdd vdd sg13_lv_pmos w=6u l=1u          ; turns the dummy half around
xm_ba_nf ba_nf ba_nf vss vss sg13_lv_nmos w=2u l=1u           ; nmos diode of the turned half
xm_ba_nfo dummy ba_nf vss vss sg13_lv_nmos w=40u l=1u ng=20   ; 20x, sinks, 2 um fingers as its diode
xc_dummy dummy vss cap_cmim w=52u l=52u                       ; 4 pF holds a 440 uA pulse kick near 40 mV

* preset level select
* Code 3 is not used by the sequencer and selects mid, where the search starts. Each level has its
* own input device, which stays on its string tap. A shared input switched between the taps gave
* its gate charge to the new tap, whose 66 to 143 kohm took up to 200 ns to recover to 2 mV.
xinv_s0 sel0_b preset_sel0 vdd vss sg13g2_inv_1
xinv_s1 sel1_b preset_sel1 vdd vss sg13g2_inv_1
xg_pick_low pick_low sel0_b preset_sel1 vdd vss sg13g2_nor2_1
xg_pick_high pick_high sel1_b preset_sel0 vdd vss sg13g2_nor2_1
xg_pick_mid pick_mid pick_low pick_high vdd vss sg13g2_nor2_1
xinv_pl pick_low_b pick_low vdd vss sg13g2_inv_1
xinv_ph pick_high_b pick_high vdd vss sg13g2_inv_1
xinv_pm pick_mid_b pick_mid vdd vss sg13g2_inv_1

* preset buffer bias, on only while preset is asserted
xm_pb_s pb_a iref vdd vdd sg13_lv_pmos w=12u l=1u ng=2         ; quarter of a pmos unit, 27.5 uA
xm_pb_sw pb_n preset_b pb_a vdd sg13_lv_pmos w=2u l=0.13u      ; enable switch
xm_pb_d pb_n pb_n vss vss sg13_lv_nmos w=4u l=1u               ; diode at the tail density
xm_pb_off pb_n preset_b vss vss sg13_lv_nmos w=1u l=0.13u      ; holds the diode off

* preset amplifier, pmos pair for the low and mid levels
* Each pair is switched off at the level where its tail runs out of headroom. A starved pair kept a
* few uA, and its mirrors, away from their diodes' drain voltage, set 2 to 4 mV of offset. The load
* diodes run at a high density and the pmos diodes at the output device's density, so every mirror
* into amp sees close to its own diode's voltage. The nmos pair's turning mirror is cascoded because
* its output sits 0.15 V from its diode at ss_hot and ff_cold. Its nmos mirror is not, because a
* cascode there left both halves in triode and gave 4.4 mV of offset at ss_hot.
xg_pt_en pt_en_b preset pick_high_b vdd vss sg13g2_nand2_1
xm_pt_s pt_a iref vdd vdd sg13_lv_pmos w=24u l=1u ng=4         ; half a unit, 55 uA
xm_pt_sw pt pt_en_b pt_a vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; off at the high level, a few mV drop leaves the tail saturated at 0.55 V
xm_pp_fs pp_fs vss pt vdd sg13_lv_pmos w=16u l=0.13u ng=4      ; always on, matches the level switches
xm_pp_f pp_f vcp pp_fs vdd sg13_lv_pmos w=16u l=0.25u ng=2      ; feedback side, wide to leave the tail headroom at 0.55 V
xm_pp_ls pp_ls pick_low_b pt vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; selects the low level
xm_pp_l pp_t level_low pp_ls vdd sg13_lv_pmos w=16u l=0.25u ng=2 ; level side, low
xm_pp_ms pp_ms pick_mid_b pt vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; selects the mid level
xm_pp_m pp_t level_mid pp_ms vdd sg13_lv_pmos w=16u l=0.25u ng=2 ; level side, mid
xm_pp_fd pp_f pp_f vss vss sg13_lv_nmos w=2u l=2u              ; load diode, narrow to sit near amp
xm_pp_fm amp pp_f vss vss sg13_lv_nmos w=2u l=2u               ; sinks the feedback half from amp
xm_pp_td pp_t pp_t vss vss sg13_lv_nmos w=2u l=2u              ; load diode, level half
xm_pp_tm pp_u pp_t vss vss sg13_lv_nmos w=2u l=2u              ; turns the level half around
xm_pp_ud pp_u pp_u vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; pmos diode at the output device's density
xm_pp_um amp pp_u vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2       ; sources the level half into amp

* preset amplifier, nmos pair for the mid and high levels
xm_nt nt_a pb_n vss vss sg13_lv_nmos w=8u l=1u ng=2            ; twice the diode, 55 uA
xm_nt_sw nt pick_low_b nt_a vss sg13_lv_nmos w=8u l=0.13u ng=2 ; off at the low level, where the tail has no headroom
xm_np_fs np_fs vdd nt vss sg13_lv_nmos w=8u l=0.13u ng=2       ; always on, matches the level switches
xm_np_f np_f vcp np_fs vss sg13_lv_nmos w=8u l=0.25u ng=2       ; feedback side, wide for weak inversion at 0.55 V
xm_np_ms np_ms pick_mid nt vss sg13_lv_nmos w=8u l=0.13u ng=2  ; selects the mid level
xm_np_m np_t level_mid np_ms vss sg13_lv_nmos w=8u l=0.25u ng=2 ; level side, mid
xm_np_hs np_hs pick_high nt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; selects the high level
xm_np_h np_t level_high np_hs vss sg13_lv_nmos w=8u l=0.25u ng=2 ; level side, high
xm_np_fd np_f np_f vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; pmos diode at the output device's density
xm_np_fm amp np_f vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2       ; sources the feedback half into amp
xm_np_td np_tx np_t vdd vdd sg13_lv_pmos w=20u l=1u ng=4      ; pmos diode, level half
xm_np_tdc np_t vbpc np_tx vdd sg13_lv_pmos w=20u l=0.3u ng=4   ; its cascode on the pump's vbpc
xm_np_tm np_ty np_t vdd vdd sg13_lv_pmos w=20u l=1u ng=4      ; turns the level half around
xm_np_tmc np_u vbpc np_ty vdd sg13_lv_pmos w=20u l=0.3u ng=4   ; cascode, holds the mirror at the diode's drain voltage
xm_np_ud np_u np_u vss vss sg13_lv_nmos w=4u l=4u              ; nmos diode, long for a low output conductance in its mirror
xm_np_um amp np_u vss vss sg13_lv_nmos w=4u l=4u               ; sinks the level half from amp

* preset output stage
* The sink gate charges through 20 kohm, so at turn-on the sink comes up after the amplifier and
* does not pull vcp down. It is cleared directly, so at release it stops with the source.
xm_amp_off amp preset vdd vdd sg13_lv_pmos w=2u l=0.13u        ; holds the output device off
xm_out_p vcp amp vdd vdd sg13_lv_pmos w=160u l=0.5u ng=20      ; 16 pmos diodes, sources 440 uA and C1's 110 uA with 0.39 V across it
xm_out_n vcp sink_g sink_s vss sg13_lv_nmos w=64u l=1u ng=16   ; 16 bias diodes, 440 uA, sinks C1's 110 uA and slews C2
xm_out_ns sink_s preset vss vss sg13_lv_nmos w=24u l=0.13u ng=6 ; stacked off, cuts the sink's 130 nA leakage at ss_hot
xr_sink pb_n sink_g vss rppd w=0.5u l=38u                      ; 20 kohm, 10 ns with the sink gate
xm_sink_off sink_g preset_b vss vss sg13_lv_nmos w=4u l=0.13u  ; clears the sink within 1 ns of release

* Miller capacitor
* Its free plate is tied to vcp while preset is low, so it holds no charge and puts no load on the
* filter. The switch to the output stage's gate also serves as the zero resistor.
xc_cc cc_t vcp cap_cmim w=25.8u l=25.8u                        ; 1 pF, crossover near 100 MHz with one pair
xm_cc_n amp preset cc_t vss sg13_lv_nmos w=2u l=0.13u          ; about 400 ohm, zero beyond the output pole
xm_cc_p amp preset_b cc_t vdd sg13_lv_pmos w=4u l=0.13u          ; twice the nmos width, so the gate conducts alike at both ends of the window
xm_cr_n vcp preset_b cc_t vss sg13_lv_nmos w=1u l=0.13u        ; ties the plate to vcp when off
xm_cr_p vcp preset cc_t vdd sg13_lv_pmos w=2u l=0.13u           ; pmos half of the tie, twice its nmos for equal strength

* wire estimates
cw_pu pu vss 6f
cw_pd pd vss 6f
cw_dummy dummy vss 5f
cw_iref iref vss 20f
cw_vbn vbn vss 20f
cw_amp amp vss 5f

.ends cp
