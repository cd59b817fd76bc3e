Oscillator tuning points for the loop model

* thermal presets (set by model_run.py), run length, point under test (set in each point block)
* tail code 4, the tuning points' code
.param tail_code0=0 tail_code1=0 tail_code2=1
.param t_core=10.1 t_tail=2.12 finj=9g inject=1 tstop=8.5n
.param band0=0 band1=0 band2=1 vt=0.30
.param step0=0 step1=0 step2=1 tstep=1

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias, with a pmos diode in place of the pump reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* Band code and vtune at the point's levels in the operating point, so the bank and the varactor
* gate feeds start settled. A step in either takes 15 ns and more to settle, with a slow tail. The
* band step deck moves the code to step0 to step2 at tstep, which lies past the run elsewhere.
vband0 b0_src 0 pwl(0 {band0*vdd} {tstep} {band0*vdd} {tstep+100p} {step0*vdd})
vband1 b1_src 0 pwl(0 {band1*vdd} {tstep} {band1*vdd} {tstep+100p} {step1*vdd})
vband2 b2_src 0 pwl(0 {band2*vdd} {tstep} {band2*vdd} {tstep+100p} {step2*vdd})
rband0 b0_src b0 1k
rband1 b1_src b1 1k
rband2 b2_src b2 1k
vhold vt_src 0 {vt}
rhold vt_src vtune 10

* Tail released at t=0 as after reset, so the directed start fires from the operating point
vtail tail_src 0 pwl(0 0 100p {vdd})
rtail tail_src tail_en 1k

* tail code, and the logic's load on the detector's flags
vtail_code0 tail_code0_drive 0 {tail_code0*vdd}
rtail_code0 tail_code0_drive tail_code0 1k
vtail_code1 tail_code1_drive 0 {tail_code1*vdd}
rtail_code1 tail_code1_drive tail_code1 1k
vtail_code2 tail_code2_drive 0 {tail_code2*vdd}
rtail_code2 tail_code2_drive tail_code2 1k
camp_low amp_low 0 5f
camp_high amp_high 0 5f

* Oscillator with the first divider on I and its twin on Q. The sequence flop and the output gates
* are left off: with them a 2 ps step costs twice as much, and the deck would overrun its budget.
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

* Wrong-order injection into the tanks, Q a quarter period ahead of I, the current that 40 fF from
* 1.2 V gives, at the point's own frequency from the survey. Each source is exactly zero up to
* 0.3 ns, rises over 50 ps and decays in 1 ns, so the operating point is the survey point's. A sine
* source would hold VA*sin(phase) before its delay, 2.7 mA in the Q tank, and at ff_cold band 0 at
* 0.75 V the operating point was not found with it. A run with inject=1 starts in the wrong order
* and must end with I leading Q. It rings for 7 ns or more before its frequency settles, so the
* tuning points run without it (inject=0), from the directed start alone, and settle within 3 ns.
.param tinj=0.3n
binj_ip 0 xosc.ti_p i={2.7e-3*inject}*min(max((time-{tinj})/50e-12,0),1)*exp(-1e9*max(time-{tinj},0))
+ *sin({6.283185307*finj}*(time-{tinj}))
binj_in 0 xosc.ti_n i={2.7e-3*inject}*min(max((time-{tinj})/50e-12,0),1)*exp(-1e9*max(time-{tinj},0))
+ *sin({6.283185307*finj}*(time-{tinj})+3.141592654)
binj_qp 0 xosc.tq_p i={2.7e-3*inject}*min(max((time-{tinj})/50e-12,0),1)*exp(-1e9*max(time-{tinj},0))
+ *sin({6.283185307*finj}*(time-{tinj})+1.570796327)
binj_qn 0 xosc.tq_n i={2.7e-3*inject}*min(max((time-{tinj})/50e-12,0),1)*exp(-1e9*max(time-{tinj},0))
+ *sin({6.283185307*finj}*(time-{tinj})+4.712388980)

* Hold the HBTs at their oscillating temperature rise in the operating point. Each heater feeds its
* device's steady-state power into the thermal node (rth 3.26 kK/W at Nx=4, times (4/Nx)^0.9) and
* stops as the tail is released. An .ic on the thermal nodes left the operating point unsolved at
* ss_hot in band 0 at 0.75 V, because gmin and source stepping cannot move a forced node.
.param rth4=3.26e3 p_core={t_core/(rth4*2**0.9)}
iheat_ip 0 xosc.xcore.xpi.xqp.t pwl(0 {p_core} 100p 0)
iheat_in 0 xosc.xcore.xpi.xqn.t pwl(0 {p_core} 100p 0)
iheat_qp 0 xosc.xcore.xpq.xqp.t pwl(0 {p_core} 100p 0)
iheat_qn 0 xosc.xcore.xpq.xqn.t pwl(0 {p_core} 100p 0)
TAIL_HEATERS

* Let the step reach its 2 ps limit, 50 steps a 10 GHz cycle
.options method=trap klu trtol=25
.tran 2p {tstop} 0 2p
.save v(xosc.ti_p) v(xosc.ti_n) v(xosc.tq_p) v(xosc.tq_n) v(vtune)
+ v(xosc.xcore.xpi.xqp.t) v(xosc.xcore.xpq.xqp.t) v(TAIL_PROBE) TAIL_COLLECTORS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The block between the point markers is one tuning point: model_run.py repeats it for each
* point of the corner's list, with INDEX, BAND, BIT0 to BIT2, STEP0 to STEP2, VT and FINJ filled in.
* point begin
alterparam band0=BIT0
alterparam band1=BIT1
alterparam band2=BIT2
alterparam step0=STEP0
alterparam step1=STEP1
alterparam step2=STEP2
alterparam vt=VT
alterparam finj=FINJ
reset
echo "model_osc: point INDEX, band BAND at VT V from its operating point"
run
let tank_i = v(xosc.ti_p) - v(xosc.ti_n)
let tank_q = v(xosc.tq_p) - v(xosc.tq_n)
let tail = TAIL_CURRENT
let tail_t = v(TAIL_PROBE)
wrdata point_INDEX.dat tank_i tank_q v(vtune) v(xosc.ti_p) tail v(xosc.xcore.xpi.xqp.t) v(xosc.xcore.xpq.xqp.t) tail_t
rusage trantime tranpoints
destroy all
* point end

quit
.endc
.end
