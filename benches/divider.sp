Feedback divider chain from the oscillator to fb

.param amp=0.125 ton=1n f1=10g f2=9g f3=11g twopi=6.283185307179586
.param seg1=45n seg2=8n seg3=7n
.param t1={ton+seg1} t2={t1+seg2} toff={t2+seg3}
.param p1={twopi*f1*seg1} p2={p1+twopi*f2*seg2} p3={p2+twopi*f3*seg3}
.param pend={p3+twopi*f3*0.5n}
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/cml_div2.spice
.include $ROOT/blocks/cml_div2_5g.spice
.include $ROOT/blocks/cml_div2_dummy.spice
.include $ROOT/blocks/cml2cmos.spice
.include $ROOT/blocks/tspc_div8.spice

* supplies from a ramp
* cml2cmos has its own 1.2 V source so that its current can be read alone.
vvcc vcc 0 pwl(0 0 1n {vcc})
vvdd vdd 0 pwl(0 0 1n {vdd})
vc2c vdd_c2c 0 pwl(0 0 1n {vdd})

* bias block, with a diode in place of the pump's reference input
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* pre-buffer stand-ins at their smallest swing, 50 ohm a side at 1.6 V common mode
* The input runs at 10 GHz from the end of the supply ramp, while the bias settles (up to 40 ns at
* ss_hot), then at 9 and 11 GHz, and stops. The phase is one continuous ramp, so a frequency step
* leaves no runt edge, and the envelope takes the swing to zero.
vphase phase 0 pwl(0 0 {ton} 0 {t1} {p1} {t2} {p2} {toff} {p3} {toff+0.5n} {pend})
venv env 0 pwl(0 0 {ton} 0 {ton+0.2n} 1 {toff} 1 {toff+0.2n} 0)
bsrc_ip src_ip 0 v = 1.6 + amp*v(env)*sin(v(phase))
bsrc_in src_in 0 v = 1.6 - amp*v(env)*sin(v(phase))
bsrc_qp src_qp 0 v = 1.6 - amp*v(env)*cos(v(phase))
bsrc_qn src_qn 0 v = 1.6 + amp*v(env)*cos(v(phase))
rsrc_ip src_ip cki_p 50
rsrc_in src_in cki_n 50
rsrc_qp src_qp ckq_p 50
rsrc_qn src_qn ckq_n 50

* divider chain as placed in the PLL
xdiv1 cki_p cki_n d1i_p d1i_n d1q_p d1q_n vbt vcc 0 cml_div2
xdummy ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
xc2c d2i_p d2i_n ck25 vbt vdd_c2c vcc 0 cml2cmos
xtspc ck25 fb j0 j1 j2 j3 vdd 0 tspc_div8

* PFD inputs on fb: the down flop's clock, the lock sampler's data and its delay cell
xpfd_fb pfd_q1 pfd_qn1 fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpfd_sample pfd_q2 pfd_qn2 vdd fb vdd vdd 0 sg13g2_dfrbp_1
xlock_delay fb_delayed fb vdd 0 sg13g2_dlygate4sd2_1

* band counter inputs on the Johnson state
* Each is the D input pair of sg13g2_dfrbp_1 alone, because four whole flops would add a third to
* the cost of every time step and their clock is held here anyway.
xm_band0_n band_d0 j0 0 0 sg13_lv_nmos w=0.42u l=0.13u
xm_band0_p band_d0 j0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xm_band1_n band_d1 j1 0 0 sg13_lv_nmos w=0.42u l=0.13u
xm_band1_p band_d1 j1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xm_band2_n band_d2 j2 0 0 sg13_lv_nmos w=0.42u l=0.13u
xm_band2_p band_d2 j2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xm_band3_n band_d3 j3 0 0 sg13_lv_nmos w=0.42u l=0.13u
xm_band3_p band_d3 j3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u

* wire estimates between blocks
cw_cki_p cki_p 0 15f
cw_cki_n cki_n 0 15f
cw_ckq_p ckq_p 0 15f
cw_ckq_n ckq_n 0 15f
cw_d1q_p d1q_p 0 8f
cw_d1q_n d1q_n 0 8f
cw_d1_p d1i_p 0 8f
cw_d1_n d1i_n 0 8f
cw_d2_p d2i_p 0 8f
cw_d2_n d2i_n 0 8f
cw_ck25 ck25 0 5f
cw_fb fb 0 10f
cw_j0 j0 0 15f
cw_j1 j1 0 15f
cw_j2 j2 0 15f
cw_j3 j3 0 15f
cw_vbt vbt 0 50f

* second counter started from its worst illegal state
* Power-up leaves the flops in any state, so this one starts from the operating point with its
* clock held low and the state Q0..Q3 = 0010 preset, one of the two starts that take three clocks
* to reach the legal cycle. It has a steady supply and two kit inverters for its clock, at 1.25 GHz so
* that its state has settled well before each edge at every corner.
vdd_ill vdd_ill 0 {vdd}
vck_ill ck_ill_src 0 pulse(0 {vdd} 3n 40p 40p 360p 800p)
rck_ill ck_ill_src ck_ill_in 100
xck_ill_a ck_ill_b ck_ill_in vdd_ill 0 sg13g2_inv_1
xck_ill ck_ill ck_ill_b vdd_ill 0 sg13g2_inv_4
xtspc_ill ck_ill fb_ill ij0 ij1 ij2 ij3 vdd_ill 0 tspc_div8
cw_ck_ill ck_ill 0 5f
cw_fb_ill fb_ill 0 30f
cw_ij0 ij0 0 15f
cw_ij1 ij1 0 15f
cw_ij2 ij2 0 15f
cw_ij3 ij3 0 15f
.ic v(xtspc_ill.s0)={vdd} v(xtspc_ill.s1)={vdd} v(xtspc_ill.s2)=0 v(xtspc_ill.s3)={vdd}

* The default sparse solver: with KLU this deck's operating point failed at tt and ff_cold
.options method=trap
.save v(cki_p) v(cki_n) v(d2i_p) v(d2i_n) v(ck25) v(fb) v(j0) v(j1) v(j2) v(j3) v(ck_ill)
+ v(ij0) v(ij1) v(ij2) v(ij3) v(vdd) v(env) i(vc2c) v(vbt)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* run the whole schedule at 50 steps a cycle of 11 GHz
tran 1.8p 66n 0 1.8p
wrdata divider_wave.dat v(cki_p)-v(cki_n) v(d2i_p)-v(d2i_n) v(ck25) v(fb) v(j0) v(j1) v(j2) v(j3) v(ck_ill) v(ij0) v(ij1) v(ij2) v(ij3) v(vdd) v(env) i(vc2c) v(vbt)
rusage time
.endc
.end
