Phase detector and pump at phase zero for the loop model

.param tref=3.2n step=15p
.param twin=35n

.include header.spice
.include netlist.spice

* supplies, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})
vvcc vcc 0 pwl(0 0 0.3n {vcc})

* static logic levels
xtie_hi high vdd 0 sg13g2_tiehi
xtie_lo low vdd 0 sg13g2_tielo

* reference and feedback drivers at phase zero
vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
vfb_src fb_src 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
xdrv_ref1 ref_b ref_src vdd 0 sg13g2_inv_1
xdrv_ref2 ref ref_b vdd 0 sg13g2_inv_2
xdrv_fb1 fb_b fb_src vdd 0 sg13g2_inv_1
xdrv_fb2 fb fb_b vdd 0 sg13g2_inv_2
cw_ref ref 0 10f
cw_fb fb 0 10f

* Locked chain at phase zero into the filter, enabled by its own ready flag after a request at
* 40 ns as the sequencer does
xbias_t iref_t vbt_t vdd vcc 0 bias
vreq req_src 0 pwl(0 0 40n 0 40.05n {vdd})
xreq req req_src_b vdd 0 sg13g2_inv_1
xreq_b req_src_b req_src vdd 0 sg13g2_inv_1
xen_b en_b ready_t req vdd 0 sg13g2_nand2_1
xen en en_b vdd 0 sg13g2_inv_1
xpfd ref fb up upb dn dnb in_window vdd 0 pfd
xcp up upb dn dnb cp_out en low low low high low low low low iref_t ready_t vdd 0 cp
vam_q cp_out vcp 0
xlpf vcp vtune 0 lpf
xvar vtune 0 cap_cmim w=18u l=18u  ; 0.5 pF, the banks' varactors near mid-window
cw_up up 0 5f
cw_dn dn 0 5f
cw_vcp vcp 0 20f
cw_vtune vtune 0 20f
.ic v(vcp)=0.55 v(cp_out)=0.55 v(xlpf.zero)=0.55 v(vtune)=0.55

* in_window copy, feedback lagging by 15 ps more each cycle from 15 ps at 35 ns
vref_w ref_w_src 0 pulse(0 {vdd} {twin} 50p 50p {tref/2-50p} {tref})
vfb_w fb_w_src 0 pulse(0 {vdd} {twin+step} 50p 50p {tref/2-50p} {tref+step})
xdrv_rwa ref_w_b ref_w_src vdd 0 sg13g2_inv_1
xdrv_rwb ref_w ref_w_b vdd 0 sg13g2_inv_2
xdrv_wa fb_w_b fb_w_src vdd 0 sg13g2_inv_1
xdrv_wb fb_w fb_w_b vdd 0 sg13g2_inv_2
xpfd_w ref_w fb_w up_w upb_w dn_w dnb_w win_w vdd 0 pfd

* pump input gates as the window copy's load
xld_wa ld_wa up_w high vdd 0 sg13g2_nand2_1
xld_wb ld_wb upb_w low vdd 0 sg13g2_nor2_1
xld_wc ld_wc dnb_w low vdd 0 sg13g2_nor2_1
xld_wd ld_wd dn_w high vdd 0 sg13g2_nand2_1

.options klu
.save v(vdd) i(vam_q) v(ready_t) v(up) v(dn) v(win_w) v(vcp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "model_pump: transient from the supply ramp, 92 ns"
tran 2p 92n 0 20p
wrdata pump.dat v(vdd) i(vam_q) v(ready_t) v(up) v(dn) v(win_w) v(vcp)
rusage trantime tranpoints
quit
.endc
.end
