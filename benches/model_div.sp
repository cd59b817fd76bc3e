Feedback divider delay for the loop model

.param amp=0.125 f1=10g
.param tstop=10n

.include header.spice
.include netlist.spice

* Supplies at the corner. The run starts from the operating point, which the bias reaches from a
* ramp, so the 10 GHz input needs no wait for the bias.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias block, with a diode in place of the pump's reference input
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* pre-buffer stand-ins at their smallest swing, 50 ohm a side at 1.6 V common mode
vsrc_ip src_ip 0 sin(1.6 {amp} {f1} 0 0 90)
vsrc_in src_in 0 sin(1.6 {amp} {f1} 0 0 270)
vsrc_qp src_qp 0 sin(1.6 {amp} {f1} 0 0 180)
vsrc_qn src_qn 0 sin(1.6 {amp} {f1} 0 0 0)
rsrc_ip src_ip cki_p 50
rsrc_in src_in cki_n 50
rsrc_qp src_qp ckq_p 50
rsrc_qn src_qn ckq_n 50

* divider chain as placed in the PLL
xdiv1 cki_p cki_n d1i_p d1i_n d1q_p d1q_n vbt vcc 0 cml_div2
xdummy ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
xc2c d2i_p d2i_n ck25 vbt vdd vcc 0 cml2cmos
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

* Start the counter from a legal state, so the operating point has one answer
.ic v(xtspc.s0)=0 v(xtspc.s1)=0 v(xtspc.s2)=0 v(xtspc.s3)=0

* The default sparse solver: with KLU the operating point fails
.options method=trap
.tran 2p {tstop} 0 2p
.save v(cki_p) v(cki_n) v(d1i_p) v(d1i_n) v(d2i_p) v(d2i_n) v(ck25) v(fb) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "model_div: 10 GHz into the chain from the operating point, 10 ns"
run
wrdata divider.dat v(cki_p)-v(cki_n) v(d1i_p)-v(d1i_n) v(d2i_p)-v(d2i_n) v(ck25) v(fb) v(vdd)
rusage trantime tranpoints
quit
.endc
.end
