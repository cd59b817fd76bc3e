* CML to CMOS clock converter

.subckt cml2cmos inp inn out vbt vdd vcc vss

* gain stage on vcc
xq_p col_n inp tail vss npn13G2 Nx=1                      ; smallest pair, light load on the divider
xq_n col_p inn tail vss npn13G2 Nx=1                      ; smallest pair
xr_p vcc col_p vss rppd w=1u l=5.9u                       ; 1.6 kohm for 800 mV swing at 0.5 mA
xr_n vcc col_n vss rppd w=1u l=5.9u                       ; 1.6 kohm, balances the pair
xq_tail tail vbt tail_e vss npn13G2 Nx=2                  ; 0.5 mA tail, two units
xr_tail tail_e vss vss rppd w=2u l=3.5u                   ; two unit emitter resistors

* couple into the vdd domain
* The feedback resistor holds the first inverter at its trip point, which keeps the duty cycle near 50 % over corners.
* The 100 kohm pull-down offsets that point by a tenth. With the input stopped, the first inverter then
* settles about 60 mV above its trip point instead of on it, which the next two stages turn into a
* rail, so the TSPC clock never parks at mid-rail. Running, it moves the duty cycle to 54 % at tt,
* 55 % at ss_hot and 57 % at ss_cold, which the TSPC tolerates.
xc_couple col_p gate cap_cmim w=10u l=10u                 ; 150 fF, corner near 0.3 GHz
xr_feedback gate first vss rppd w=0.5u l=20u              ; 10 kohm self bias
xr_offset gate vss vss rppd w=0.5u l=200u                 ; 100 kohm, a tenth of the self bias
xm_first_n first gate vss vss sg13_lv_nmos w=4u l=0.13u   ; full swing at ss_cold, trip near vdd/2
xm_first_p first gate vdd vdd sg13_lv_pmos w=8u l=0.13u

* square up and drive the divider clock
xm_second_n second first vss vss sg13_lv_nmos w=2u l=0.13u  ; fanout of two
xm_second_p second first vdd vdd sg13_lv_pmos w=4u l=0.13u
xm_out_n out second vss vss sg13_lv_nmos w=4u l=0.13u     ; clocks all four Johnson flops
xm_out_p out second vdd vdd sg13_lv_pmos w=8u l=0.13u

.ends cml2cmos
