grove-quadra loop starting point, clock side

.param band0=0 band1=0 band2=1 vpre=0.55

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice
.include blocks/qpll_top.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* sequencer outputs as in the loop run
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vpreset preset 0 0
vgate_en gate_en 0 {vdd}
vtail_en tail_en 0 0
vcp_en cp_en 0 0
vref ref_pfd 0 0

* clock side, with a diode in place of the pump input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u
xclk vtune band0 band1 band2 tail_en gate_en d1i_p d1i_n
+ out_i out_ib out_q out_qb i_leads vbt vdd vcc 0 qpll_clocks
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
xc2c d2i_p d2i_n ck25 vbt vdd vcc 0 cml2cmos
xtspc ck25 fb fb_j0 fb_j1 fb_j2 fb_j3 vdd 0 tspc_div8
vhold vtune 0 {vpre}
cload_i out_i 0 40f
cload_ib out_ib 0 40f
cload_q out_q 0 40f
cload_qb out_qb 0 40f

* Set the Johnson divider to its all-zero state. Its flop outputs are dynamic nodes that float
* while the clock stands still, so there is no operating point without this.
.ic v(ck25)=0 v(fb)=0 v(xtspc.s0)={vdd} v(xtspc.s1)={vdd} v(xtspc.s2)={vdd} v(xtspc.s3)={vdd}

.options method=trap
.tran 1p 1p

.control
set num_threads=1
set filetype=ascii
run
write start.raw all
quit
.endc
.end
