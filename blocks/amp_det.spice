* Tank amplitude detector

.subckt amp_det ti_p ti_n tq_p tq_n amp_low amp_high vbt vdd vcc vss

* detector and replica sinks
* Each sink is an eighth of a tail unit with eight unit resistors, which gives about 35 uA. The
* detector and the replica carry equal currents, and their exact value does not set a threshold.
xq_peak_sink peak vbt peak_e vss npn13G2 Nx=1                 ; base on the tail bias
xr_peak_sink peak_e vss vss rppd w=1u l=28u                    ; eight unit resistors
xq_replica_sink replica vbt replica_e vss npn13G2 Nx=1         ; matches the detector's sink
xr_replica_sink replica_e vss vss rppd w=1u l=28u              ; eight unit resistors

* peak detector on the four tank nodes
xq_dip vcc ti_p peak vss npn13G2 Nx=1                         ; smallest device, about 4.5 fF on the tank
xq_din vcc ti_n peak vss npn13G2 Nx=1                         ; same on each node
xq_dqp vcc tq_p peak vss npn13G2 Nx=1                         ; same on each node
xq_dqn vcc tq_n peak vss npn13G2 Nx=1                         ; same on each node
xc_peak peak vss cap_cmim w=11.5u l=11.5u                     ; 200 fF, 4 mV of droop between peaks, 0.18 V/ns down

* replica at the tank's DC level
xq_r1 vcc vcc replica vss npn13G2 Nx=1                        ; matches a detector device
xq_r2 vcc vcc replica vss npn13G2 Nx=1                        ; matches
xq_r3 vcc vcc replica vss npn13G2 Nx=1                        ; matches
xq_r4 vcc vcc replica vss npn13G2 Nx=1                        ; matches
xc_replica replica vss cap_cmim w=11.5u l=11.5u               ; same as the detector

* cascode bias for the comparators' mirrors
* The lv pmos mirrors on vcc match their diodes, and hv cascodes take the rest of the swing, so
* every lv device stays within 1 V.
xm_casc_lv casc_m casc_m vcc vcc sg13_lv_pmos w=14u l=1u ng=2 ; near a mirror diode's density at 25 uA
xm_casc_hv casc casc casc_m vcc sg13_hv_pmos w=2.4u l=0.5u     ; a cascode's density
xr_casc casc vss vss rppd w=0.5u l=38u                         ; 20 kohm, about 25 uA

* low comparator
* The detector side's emitter resistor sets the threshold, half a tail unit across it when both
* sides carry equal currents. The tail unit comes from the bias block's flat reference, so the
* product does not follow the resistors' spread. The detector falls short of the peak by about
* 2.3 thermal voltages, and the detector side's ten units take back ln(10) thermal voltages, so
* the trip amplitude does not follow temperature.
xq_la1 la peak la_e vss npn13G2 Nx=4                           ; detector side, 4 of ten units
xq_la2 la peak la_e vss npn13G2 Nx=4                           ; 4 more
xq_la3 la peak la_e vss npn13G2 Nx=2                           ; last 2 of ten
xr_la la_e low_tail vss rppd w=1u l=13.7u                      ; 3.8 kohm, 0.47 V at trip
xq_lb lb replica low_tail vss npn13G2 Nx=1                     ; replica side
xq_low_tail low_tail vbt low_tail_e vss npn13G2 Nx=1           ; one tail unit, 250 uA
xr_low_tail low_tail_e vss vss rppd w=1u l=3.5u                ; unit emitter resistor
xm_la la la vcc vcc sg13_lv_pmos w=48u l=1u ng=4               ; diode, holds the collector about 0.6 V under vcc
xm_lb lb lb vcc vcc sg13_lv_pmos w=48u l=1u ng=4               ; diode
xm_la_out la_c la vcc vcc sg13_lv_pmos w=48u l=1u ng=4         ; detector side current
xm_lb_out lb_c lb vcc vcc sg13_lv_pmos w=48u l=1u ng=4         ; replica side current
xm_la_casc low_x casc la_c vcc sg13_hv_pmos w=8u l=0.5u        ; cascode
xm_lb_casc low_n casc lb_c vcc sg13_hv_pmos w=8u l=0.5u        ; cascode
xm_low_n low_n low_n vss vss sg13_hv_nmos w=8u l=2u           ; diode
xm_low_x low_x low_n vss vss sg13_hv_nmos w=8u l=2u           ; replica side current down, detector side up
xm_low_pull low_y low_x vss vss sg13_hv_nmos w=1u l=0.5u      ; takes the vcc swing off the lv inverter
xm_low_up low_y vss vdd vdd sg13_lv_pmos w=0.5u l=4u          ; weak pull-up, a few uA
xi_low amp_low low_y vdd vss sg13g2_inv_1

* high comparator, the same with a longer resistor
xq_ha1 ha peak ha_e vss npn13G2 Nx=4                           ; detector side, 4 of ten units
xq_ha2 ha peak ha_e vss npn13G2 Nx=4                           ; 4 more
xq_ha3 ha peak ha_e vss npn13G2 Nx=2                           ; last 2 of ten
xr_ha ha_e high_tail vss rppd w=1u l=18.3u                     ; 5.1 kohm, 0.63 V at trip
xq_hb hb replica high_tail vss npn13G2 Nx=1                    ; replica side
xq_high_tail high_tail vbt high_tail_e vss npn13G2 Nx=1        ; one tail unit
xr_high_tail high_tail_e vss vss rppd w=1u l=3.5u              ; unit emitter resistor
xm_ha ha ha vcc vcc sg13_lv_pmos w=48u l=1u ng=4               ; diode
xm_hb hb hb vcc vcc sg13_lv_pmos w=48u l=1u ng=4               ; diode
xm_ha_out ha_c ha vcc vcc sg13_lv_pmos w=48u l=1u ng=4         ; detector side current
xm_hb_out hb_c hb vcc vcc sg13_lv_pmos w=48u l=1u ng=4         ; replica side current
xm_ha_casc high_x casc ha_c vcc sg13_hv_pmos w=8u l=0.5u       ; cascode
xm_hb_casc high_n casc hb_c vcc sg13_hv_pmos w=8u l=0.5u       ; cascode
xm_high_n high_n high_n vss vss sg13_hv_nmos w=8u l=2u        ; diode
xm_high_x high_x high_n vss vss sg13_hv_nmos w=8u l=2u        ; replica side current down
xm_high_pull high_y high_x vss vss sg13_hv_nmos w=1u l=0.5u   ; takes the vcc swing off the lv inverter
xm_high_up high_y vss vdd vdd sg13_lv_pmos w=0.5u l=4u        ; weak pull-up
xi_high amp_high high_y vdd vss sg13g2_inv_1

.ends amp_det
