grove-quadra oscillator low-frequency noise by device

* band, control voltage, tail code and gate sensitivities (set by noise_budget.py)
.param tail_code0=0 tail_code1=0 tail_code2=1
.param band0=0 band1=0 band2=1 vtune_level=0.55
.param s_gate_a=0 s_gate_b=0

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* band code and tail code through 1 kOhm, tail on
vband0 band0_drive 0 {band0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2*vdd}
rband2 band2_drive band2 1k
vtail_en tail_en_drive 0 {vdd}
rtail_en tail_en_drive tail_en 1k
vtail_code0 tail_code0_drive 0 {tail_code0*vdd}
rtail_code0 tail_code0_drive tail_code0 1k
vtail_code1 tail_code1_drive 0 {tail_code1*vdd}
rtail_code1 tail_code1_drive tail_code1 1k
vtail_code2 tail_code2_drive 0 {tail_code2*vdd}
rtail_code2 tail_code2_drive tail_code2 1k
camp_low amp_low 0 5f
camp_high amp_high 0 5f

* vtune held, since the loop carries its own noise
vhold vtune 0 {vtune_level}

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

* Test currents at the nodes where the kick run injected. Each device's output noise over the
* test current's transfer is the current that, injected there, moves the output as the device does.
itail 0 xosc.tail dc 0 ac 1
ivbb 0 xosc.xcore.vbb dc 0 ac 1
ibase 0 xosc.xcore.xpi.b_p dc 0 ac 1
igate 0 xosc.xbi.xva.va dc 0 ac 1

* Frequency moved by the sixteen varactor gates, in Hz, from each half's measured sensitivity to
* its gate voltage. The feeds of one gate move that gate alone, so the gates are summed here rather
* than referred to one test current.
bfm fm_gates 0 v={s_gate_a}*(v(xosc.xbi.xva.vap)+v(xosc.xbi.xva.van)+v(xosc.xbq.xva.vap)+v(xosc.xbq.xva.van))
+ +{s_gate_b}*(v(xosc.xbi.xva.vbp)+v(xosc.xbi.xva.vbn)+v(xosc.xbq.xva.vbp)+v(xosc.xbq.xva.vbn))

* The oscillator sits at its balanced DC point here, each core device at a quarter of the tail
* current, which is the mean of its current over the running cycle.
.control
set num_threads=1
set filetype=ascii
op
let itail_dc = @q.xosc.xtail.xq0a.qnpn13g2[ic]
let ic_core = @q.xosc.xcore.xpi.xqp.qnpn13g2[ic]
let vbb_dc = v(xosc.xcore.vbb)
echo dc_bias itail_cell=$&itail_dc ic_core=$&ic_core vbb=$&vbb_dc
noise v(xosc.tail) itail dec 4 1e5 1e8 1
setplot previous
write dc_tail.raw
noise v(xosc.xcore.vbb) ivbb dec 4 1e5 1e8 1
setplot previous
write dc_vbb.raw
noise v(xosc.xcore.xpi.x_p, xosc.xcore.xpi.x_n) ibase dec 4 1e5 1e8 1
setplot previous
write dc_base.raw
noise v(fm_gates) igate dec 4 1e5 1e8 1
setplot previous
write dc_gates.raw
quit
.endc
.end
