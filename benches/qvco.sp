QVCO tuning point

* point under test, set by qvco_run.py
.param band0=0 band1=0 band2=1 vt=0.55
.param code0=0 code1=0 code2=1
.param tstop=9n
.param inj=0 inj_q=90 finj=10g

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice
.include blocks/qpll_top.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias block, with the pump reference unit as a diode on its reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u
cw_vbt vbt 0 50f

* Band and vtune sit at their levels in the operating point, so the bank and the varactor gate
* feeds start settled. A step in either takes 15 ns and more to settle.
vband0 band0_drive 0 {band0*vdd}
vband1 band1_drive 0 {band1*vdd}
vband2 band2_drive 0 {band2*vdd}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k

* The tail code steps from 0 within 10 ps of the start, ahead of the enable. With the tail off the
* tail node has no DC path but leakage, and the operating point at some codes (3 at tt) fails.
vcode0 code0_drive 0 pwl(0 0 10p {code0*vdd})
vcode1 code1_drive 0 pwl(0 0 10p {code1*vdd})
vcode2 code2_drive 0 pwl(0 0 10p {code2*vdd})
rcode0 code0_drive tail_code0 1k
rcode1 code1_drive tail_code1 1k
rcode2 code2_drive tail_code2 1k
vtune_drive vtune_src 0 {vt}
rtune vtune_src vtune 2k
vgate_en gate_en_drive 0 {vdd}
rgate_en gate_en_drive gate_en 1k

* tail released after the operating point
vtail_en tail_en_drive 0 pwl(0 0 100p {vdd})
rtail_en tail_en_drive tail_en 1k

* oscillator with everything it clocks at 10 GHz, the 5 GHz divider on the first divider
xclk vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2 amp_low amp_high gate_en d1i_p d1i_n
+ out_i out_ib out_q out_qb i_leads vbt vdd vcc 0 qpll_clocks
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
camp_low amp_low 0 5f
camp_high amp_high 0 5f
cload_i out_i 0 40f
cload_ib out_ib 0 40f
cload_q out_q 0 40f
cload_qb out_qb 0 40f
cw_d1_p d1i_p 0 8f
cw_d1_n d1i_n 0 8f
cw_d2_p d2i_p 0 8f
cw_d2_n d2i_n 0 8f
cw_vtune vtune 0 20f

* Order injection into the tanks, decaying within about 1 ns of 0.3 ns. Q is at inj_q degrees from
* I (90 puts Q ahead). Current sources load nothing once the injection has gone.
iinj_ip 0 xclk.xosc.ti_p sin(0 {inj} {finj} 0.3n 1g 0)
iinj_in 0 xclk.xosc.ti_n sin(0 {inj} {finj} 0.3n 1g 180)
iinj_qp 0 xclk.xosc.tq_p sin(0 {inj} {finj} 0.3n 1g {inj_q})
iinj_qn 0 xclk.xosc.tq_n sin(0 {inj} {finj} 0.3n 1g {inj_q+180})

* thermal presets and probes
.include probes.spice

* Let the step reach its 2 ps limit, 50 steps a 10 GHz cycle. The operating point fails at the
* default gmin of 1e-12 S at some corners; 1e-10 S across each junction is 10 GOhm. Where it still
* fails, optran finds it by ramping the supplies over 5 ns.
.options method=trap klu trtol=25 gmin=1e-10
.options optran 1 1 1 10p 20n 5n
.tran 2p {tstop} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage trantime tranpoints
.include measures.spice
quit
.endc
.end
