grove-quadra oscillator impulse sensitivity

* band, control voltage, thermal presets and run length (set by noise_budget.py)
* tail code (set by the bench's script where it runs one)
.param tail_code0=0 tail_code1=0 tail_code2=1
.param band0=0 band1=0 band2=1 vtune_level=0.55
.param t_core=10 t_tail=2.15
.param tstop=60n

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice

* Charge kicks and the tail step, or for a sensitivity run one DC current into one node. The DC
* current is in the operating point, so the node's slow network (up to 4 ns behind the varactor
* gate feeds) has settled before the tail turns on.
.include kicks.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* band code and tail enable through 1 kOhm, the tail released at t=0 as after reset
vband0 band0_drive 0 {band0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2*vdd}
rband2 band2_drive band2 1k
vtail_en tail_en_drive 0 pwl(0 0 100p {vdd})
rtail_en tail_en_drive tail_en 1k

* tail code, and the logic's load on the detector's flags
vtail_code0 tail_code0_drive 0 {tail_code0*vdd}
rtail_code0 tail_code0_drive tail_code0 1k
vtail_code1 tail_code1_drive 0 {tail_code1*vdd}
rtail_code1 tail_code1_drive tail_code1 1k
vtail_code2 tail_code2_drive 0 {tail_code2*vdd}
rtail_code2 tail_code2_drive tail_code2 1k
camp_low amp_low 0 5f
camp_high amp_high 0 5f

* Hold vtune from the operating point on, so the varactor gate feeds start settled.
vhold vtune_hold 0 {vtune_level}
rhold vtune_hold vtune 10

* bias, with a pmos diode in place of the pump reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* oscillator
xosc cki_p cki_n ckq_p ckq_n vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2
+ amp_low amp_high vbt vdd vcc 0 qvco_osc

* first divider on I and its twin on Q, the divider loaded by the 5 GHz stage
xdiv1 cki_p cki_n d1i_p d1i_n d1q_p d1q_n vbt vcc 0 cml_div2
xdum ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g

* input capacitance of the sequence flop, the gates and the second stage's loads
cw_cki_p cki_p 0 30f
cw_cki_n cki_n 0 30f
cw_ckq_p ckq_p 0 30f
cw_ckq_n ckq_n 0 30f
cw_d1i_p d1i_p 0 8f
cw_d1i_n d1i_n 0 8f
cw_d1q_p d1q_p 0 8f
cw_d1q_n d1q_n 0 8f
cw_d2i_p d2i_p 0 20f
cw_d2i_n d2i_n 0 20f
cw_d2q_p d2q_p 0 8f
cw_d2q_n d2q_n 0 8f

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

* Keep the step at 0.5 ps, 200 steps a cycle, so the kicks' shifts of 20 to 200 fs in the zero
* crossings are read well above the integration error.
.options method=trap klu trtol=25
.tran 0.5p {tstop} 0 0.5p

.control
set num_threads=1
set wr_vecnames
save v(xosc.ti_p) v(xosc.ti_n) v(xosc.tq_p) v(xosc.tq_n) v(xosc.xcore.xpi.b_p) v(xosc.xcore.xpi.k_p)
+ v(xosc.ei_p) v(xosc.tail) v(d1i_p) v(d1i_n) v(d2i_p) v(d2i_n)
+ v(xosc.xcore.xpi.xqp.t) v(TAIL_PROBE) v(xosc.xcore.vbb) v(xosc.xbi.xva.vap) v(xosc.xbi.xva.van)
+ v(xosc.xbi.xva.vbp) v(xosc.xbi.xva.vbn)
run
rusage trantime tranpoints
let tank = v(xosc.ti_p) - v(xosc.ti_n)
let quad = v(xosc.tq_p) - v(xosc.tq_n)
let div1 = v(d1i_p) - v(d1i_n)
let div2 = v(d2i_p) - v(d2i_n)
let tail_t = v(TAIL_PROBE)
let gate_a = (v(xosc.xbi.xva.vap) + v(xosc.xbi.xva.van)) / 2
let gate_b = (v(xosc.xbi.xva.vbp) + v(xosc.xbi.xva.vbn)) / 2
wrdata isf.dat tank quad v(xosc.ti_p) v(xosc.xcore.xpi.b_p) v(xosc.xcore.xpi.k_p) v(xosc.ei_p) v(xosc.tail)
+ div1 div2 v(xosc.xcore.xpi.xqp.t) tail_t v(xosc.xcore.vbb) gate_a gate_b
quit
.endc
.end
