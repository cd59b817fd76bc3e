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
* The 20 kohm self bias centres the gate on the first inverter's trip point, which keeps the duty
* cycle near 50 % over corners. The 30 kohm keeper from the second inverter adds positive feedback,
* so with the input stopped the first inverter settles about 0.4 V off its trip point and the second
* and output inverters hold a rail instead of parking at mid-rail. The gate itself stays near the
* trip point, so the first edges restart it at once. Keep the keeper weaker than the self bias: an
* equal or stronger one drives the gate away from the trip point and the restart takes 15 ns at ss_hot.
xc_couple col_p gate cap_cmim w=10u l=10u                 ; 150 fF, passes the edges onto a few fF of gate
xr_feedback gate first vss rppd w=0.5u l=40u              ; 20 kohm self bias
xr_keep gate second vss rppd w=0.5u l=60u                 ; 30 kohm, 1.5 times the self bias
xm_first_n first gate vss vss sg13_lv_nmos w=1u l=0.13u   ; trip point near vdd/2 with 2x pmos
xm_first_p first gate vdd vdd sg13_lv_pmos w=2u l=0.13u

* square up and drive the divider clock
xm_second_n second first vss vss sg13_lv_nmos w=1.5u l=0.13u  ; fanout of three, and the keeper
xm_second_p second first vdd vdd sg13_lv_pmos w=3u l=0.13u
xm_out_n out second vss vss sg13_lv_nmos w=4u l=0.13u     ; clocks all four Johnson flops
xm_out_p out second vdd vdd sg13_lv_pmos w=8u l=0.13u

.ends cml2cmos
