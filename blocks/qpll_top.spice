* Quadrature PLL top level

* oscillator with everything it clocks at 10 GHz
.subckt qpll_clocks vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2 amp_low amp_high
+ gate_en d1i_p d1i_n
+ out_i out_ib out_q out_qb i_leads vbt vdd vcc vss

* oscillator with banks and pre-buffers
xosc cki_p cki_n ckq_p ckq_n vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2
+ amp_low amp_high vbt vdd vcc vss qvco_osc

* first divider and its twin on Q
xdiv1 cki_p cki_n d1i_p d1i_n d1q_p d1q_n vbt vcc vss cml_div2
xdum ckq_p ckq_n vbt vcc vss cml_div2_dummy

* sequence check
xseq cki_p cki_n ckq_p ckq_n i_leads vbt vdd vcc vss seq_flop

* output gates and buffers
xgi cki_p cki_n gate_en gi_p gi_n vbt vdd vcc vss out_gate
xbi gi_p gi_n out_i out_ib vbt vcc vss cml_buf
xgq ckq_p ckq_n gate_en gq_p gq_n vbt vdd vcc vss out_gate
xbq gq_p gq_n out_q out_qb vbt vcc vss cml_buf

* wire estimates
cw_cki_p cki_p vss 15f
cw_cki_n cki_n vss 15f
cw_ckq_p ckq_p vss 15f
cw_ckq_n ckq_n vss 15f
cw_d1q_p d1q_p vss 8f
cw_d1q_n d1q_n vss 8f
.ends qpll_clocks

.subckt qpll_top ref band0 band1 band2 cp_en preset preset_sel0 preset_sel1 trim0 trim1 tail_en
+ tail_code0 tail_code1 tail_code2 amp_low amp_high gate_en
+ out_i out_ib out_q out_qb fb fb_j0 fb_j1 fb_j2 fb_j3 in_window vctrl_low vctrl_high i_leads cp_ready
+ vtune vdd vcc vss

* bias and pump reference
xbias iref vbt vdd vcc vss bias

* phase detector, pump, filter, window monitor
xpfd ref fb up upb dn dnb in_window vdd vss pfd
xcp up upb dn dnb vcp cp_en preset preset_sel0 preset_sel1 trim0 trim1
+ preset_low preset_mid preset_high iref cp_ready vdd vss cp
xlpf vcp vtune vss lpf
xmon vtune vctrl_low vctrl_high preset_low preset_mid preset_high vdd vss vtune_mon

* oscillator, first divider, sequence flop, gates and buffers
xclk vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2 amp_low amp_high gate_en d1i_p d1i_n
+ out_i out_ib out_q out_qb i_leads vbt vdd vcc vss qpll_clocks

* rest of the feedback divider
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc vss cml_div2_5g
xc2c d2i_p d2i_n ck25 vbt vdd vcc vss cml2cmos
xtspc ck25 fb fb_j0 fb_j1 fb_j2 fb_j3 vdd vss tspc_div8

* wire estimates between blocks
cw_d1_p d1i_p vss 8f
cw_d1_n d1i_n vss 8f
cw_d2_p d2i_p vss 8f
cw_d2_n d2i_n vss 8f
cw_ck25 ck25 vss 5f
cw_fb fb vss 10f
cw_fb_j0 fb_j0 vss 15f
cw_fb_j1 fb_j1 vss 15f
cw_fb_j2 fb_j2 vss 15f
cw_fb_j3 fb_j3 vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
cw_vcp vcp vss 20f
cw_vtune vtune vss 20f
cw_preset_low preset_low vss 20f
cw_preset_mid preset_mid vss 20f
cw_preset_high preset_high vss 20f
cw_vbt vbt vss 50f
.ends qpll_top
