* Tri-state phase detector with lock sampler

.subckt pfd ref fb up upb dn dnb in_window vdd vss

* tie-high for the data inputs
xtie high vdd vss sg13g2_tiehi

* phase flops
xff_up q_up qb_up ref high reset_b vdd vss sg13g2_dfrbp_1
xff_dn q_dn qb_dn fb high reset_b vdd vss sg13g2_dfrbp_1

* reset with delay
* One buffer after the gate stretches the shortest pulse to about 0.4 ns at typical, well past the
* pump switch turn-on, so there is no dead zone.
xg_both both_b q_up q_dn vdd vss sg13g2_nand2_1
xd_rst reset_b both_b vdd vss sg13g2_buf_1

* output drivers
* The flop's Q_N switches one inverter ahead of Q. Each complement is taken from Q_N through an
* always-on transmission gate, which stands in for that inverter, so all four outputs switch together
* after two more inverters and the pump's main and dummy switches change over at the same instant.
xtie_lo low vdd vss sg13g2_tielo
xb_up1 up_1 q_up vdd vss sg13g2_inv_1
xb_up up up_1 vdd vss sg13g2_inv_2
xt_upb_n qb_up high upb_0 vss sg13_lv_nmos w=0.74u l=0.13u   ; matches the flop's output nmos
xt_upb_p qb_up low upb_0 vdd sg13_lv_pmos w=1.12u l=0.13u    ; matches the flop's output pmos
xb_upb1 upb_1 upb_0 vdd vss sg13g2_inv_1
xb_upb upb upb_1 vdd vss sg13g2_inv_2
xb_dn1 dn_1 q_dn vdd vss sg13g2_inv_1
xb_dn dn dn_1 vdd vss sg13g2_inv_2
xt_dnb_n qb_dn high dnb_0 vss sg13_lv_nmos w=0.74u l=0.13u   ; matches the flop's output nmos
xt_dnb_p qb_dn low dnb_0 vdd sg13_lv_pmos w=1.12u l=0.13u    ; matches the flop's output pmos
xb_dnb1 dnb_1 dnb_0 vdd vss sg13g2_inv_1
xb_dnb dnb dnb_1 vdd vss sg13g2_inv_2

* lock sampler
* Each clock input is sampled a delay cell after the other one rises, so in_window is high when
* neither lags by more than the cell's delay less the flop's setup time. Sampling up and down
* instead made the window the difference between the delay and the flops' clock to output plus the
* reset pulse, and at ss and -40 C, where the delay cells slow by 12 % and the flops and reset by
* 40 %, every pulse was sampled still high.
xd_ref ref_late ref vdd vss sg13g2_dlygate4sd2_1       ; window, 120 to 220 ps of delay over the corners
xd_fb fb_late fb vdd vss sg13g2_dlygate4sd2_1          ; same window for a lagging reference
xff_sfb s_fb s_fb_b ref_late fb high vdd vss sg13g2_dfrbp_1
xff_sref s_ref s_ref_b fb_late ref high vdd vss sg13g2_dfrbp_1
xg_window in_window s_fb s_ref vdd vss sg13g2_and2_1

* wire estimates
cw_reset reset_b vss 3f        ; wire estimate
cw_up q_up vss 2f              ; wire estimate
cw_dn q_dn vss 2f              ; wire estimate

.ends pfd
