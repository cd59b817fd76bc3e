Oscillator amplitude at each tail code for the loop model

* thermal presets and the end of each code's slot (set by model_run.py)
.param t_core=10.1 t_tail=2.12
.param end0=10n end1=20n end2=30n end3=40n end4=50n end5=60n end6=70n tstop=80n
.param band0=0 band1=0 band2=1 vt=0.55

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias, with a pmos diode in place of the pump reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* band 4 at mid window, settled in the operating point
vband0 b0_src 0 {band0*vdd}
vband1 b1_src 0 {band1*vdd}
vband2 b2_src 0 {band2*vdd}
rband0 b0_src b0 1k
rband1 b1_src b1 1k
rband2 b2_src b2 1k
vhold vt_src 0 {vt}
rhold vt_src vtune 10

* Tail released at t=0 at code 0, then one code up at the end of each slot, as the sequencer
* steps it
vtail tail_src 0 pwl(0 0 100p {vdd})
rtail tail_src tail_en 1k
vtail_code0 tail_code0_drive 0 pwl(0 0 {end0} 0 {end0+100p} {vdd} {end1} {vdd} {end1+100p} 0
+ {end2} 0 {end2+100p} {vdd} {end3} {vdd} {end3+100p} 0 {end4} 0 {end4+100p} {vdd}
+ {end5} {vdd} {end5+100p} 0 {end6} 0 {end6+100p} {vdd})
rtail_code0 tail_code0_drive tail_code0 1k
vtail_code1 tail_code1_drive 0 pwl(0 0 {end1} 0 {end1+100p} {vdd} {end3} {vdd} {end3+100p} 0 {end5} 0 {end5+100p} {vdd})
rtail_code1 tail_code1_drive tail_code1 1k
vtail_code2 tail_code2_drive 0 pwl(0 0 {end3} 0 {end3+100p} {vdd})
rtail_code2 tail_code2_drive tail_code2 1k

* the detector's flags into the logic's synchroniser input
camp_low amp_low 0 5f
camp_high amp_high 0 5f

* oscillator with the first divider on I and its twin on Q, as in the tuning deck
xosc cki_p cki_n ckq_p ckq_n vtune b0 b1 b2 tail_en tail_code0 tail_code1 tail_code2
+ amp_low amp_high vbt vdd vcc 0 qvco_osc
xdiv cki_p cki_n div_ip div_in div_qp div_qn vbt vcc 0 cml_div2
xdummy ckq_p ckq_n vbt vcc 0 cml_div2_dummy

* wire estimates
cw_cki_p cki_p 0 15f
cw_cki_n cki_n 0 15f
cw_ckq_p ckq_p 0 15f
cw_ckq_n ckq_n 0 15f
cw_div_ip div_ip 0 15f
cw_div_in div_in 0 15f
cw_div_qp div_qp 0 15f
cw_div_qn div_qn 0 15f
cw_vtune vtune 0 20f

* Hold the HBTs at their oscillating temperature rise at the tuning deck's code in the operating
* point. Each heater feeds its
* device's steady-state power into the thermal node (rth 3.26 kK/W at Nx=4, times (4/Nx)^0.9) and
* stops as the tail is released. An .ic on the thermal nodes left the operating point unsolved at
* ss_hot in band 0 at 0.75 V, because gmin and source stepping cannot move a forced node.
.param rth4=3.26e3 p_core={t_core/(rth4*2**0.9)}
iheat_ip 0 xosc.xcore.xpi.xqp.t pwl(0 {p_core} 100p 0)
iheat_in 0 xosc.xcore.xpi.xqn.t pwl(0 {p_core} 100p 0)
iheat_qp 0 xosc.xcore.xpq.xqp.t pwl(0 {p_core} 100p 0)
iheat_qn 0 xosc.xcore.xpq.xqn.t pwl(0 {p_core} 100p 0)
TAIL_HEATERS

* End the run 1 ps after the last slot, off the 2 ps grid. A run that ended on the grid was left a
* last step of 2.5e-24 s at ff_cold, which failed as a time step too small.
.options method=trap klu trtol=25
.tran 2p {tstop+1p} 0 2p
.save v(xosc.ti_p) v(xosc.ti_n) v(xosc.tq_p) v(xosc.tq_n) v(amp_low) v(amp_high) v(vdd)
+ v(tail_code0) v(tail_code1) v(tail_code2) TAIL_COLLECTORS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "model_amp: band 4 at 0.55 V, tail codes 0 to 7"
run
let tail = TAIL_CURRENT
wrdata amp.dat v(xosc.ti_p) v(xosc.ti_n) v(xosc.tq_p) v(xosc.tq_n) tail v(amp_low) v(amp_high) v(vdd)
+ v(tail_code0) v(tail_code1) v(tail_code2)
rusage trantime tranpoints
quit
.endc
.end
