grove-quadra loop calibration

* tail code, band and vtune levels, thermal presets (set by loop_run.py)
.param tail_code0=1 tail_code1=1 tail_code2=0
.param band0=0 band1=0 band2=1
.param level_mid=0.55 level_low=0.35 level_high=0.75 f_turn=10.015625e9 hold=20n end_hold=48n tail_on=60n
.param t_core=6.68 t_tail=2.77
.param tstop={tail_on+hold+end_hold}

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice
.include blocks/qpll_top.spice

* supplies ramped from zero
vvcc vcc 0 pwl(0 0 0.3n {vcc})
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* Sequencer outputs at their locked values, driven through 1 kOhm. The tail turns on once the
* bias block's vbt has settled from the ramp, since a tail started on a moving vbt drifts through
* the first hold.
vband0 band0_drive 0 {band0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2*vdd}
rband2 band2_drive band2 1k
vgate_en gate_en_drive 0 {vdd}
rgate_en gate_en_drive gate_en 1k
vtail_en tail_en_drive 0 pwl(0 0 {tail_on} 0 {tail_on+100p} {vdd})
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

* bias, with a pmos diode in place of the pump reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* oscillator and its 10 GHz loads, second divider as the first one's load
xclk vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2 amp_low amp_high gate_en d1i_p d1i_n
+ out_i out_ib out_q out_qb i_leads vbt vdd vcc 0 qpll_clocks
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
cload_i out_i 0 40f
cload_ib out_ib 0 40f
cload_q out_q 0 40f
cload_qb out_qb 0 40f

* vtune held at the sequencer's mid preset, then at the window end toward the target, each hold
* long enough for the gate feeds to settle
vhold vtune_hold 0 {level_mid}
rhold vtune_hold vtune 10
vturn turn_value 0 {f_turn}
rturn turn_value 0 1k
vlow low_value 0 {level_low}
rlow low_value 0 1k
vhigh high_value 0 {level_high}
rhigh high_value 0 1k
vhold_end hold_end_value 0 {tail_on+hold}
rhold_end hold_end_value 0 1k

* Hold the core and tail HBTs at their oscillating temperature rise until the tail turns on, as in
* the main run. Each heater feeds the steady-state power into its device's thermal node (rth
* 3.26 kK/W at Nx=4, times (4/Nx)^0.9), so the core does not drift through the first hold.
.param p_core={t_core/(3.26e3*2**0.9)} p_tail4={t_tail/3.26e3} p_tail3={t_tail/(3.26e3*1.333**0.9)}
+ p_tail2={t_tail/(3.26e3*2**0.9)} p_tail1={t_tail/(3.26e3*4**0.9)}
iheat_ip 0 xclk.xosc.xcore.xpi.xqp.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_in 0 xclk.xosc.xcore.xpi.xqn.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_qp 0 xclk.xosc.xcore.xpq.xqp.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_qn 0 xclk.xosc.xcore.xpq.xqn.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_0a 0 xclk.xosc.xtail.xq0a.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_0b 0 xclk.xosc.xtail.xq0b.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_0c 0 xclk.xosc.xtail.xq0c.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_1 0 xclk.xosc.xtail.xq1.t pwl(0 {p_tail2} {tail_on} {p_tail2} {tail_on+100p} 0)
iheat_2 0 xclk.xosc.xtail.xq2.t pwl(0 {p_tail2} {tail_on} {p_tail2} {tail_on+100p} 0)
iheat_3 0 xclk.xosc.xtail.xq3.t pwl(0 {p_tail3} {tail_on} {p_tail3} {tail_on+100p} 0)
iheat_4 0 xclk.xosc.xtail.xq4.t pwl(0 {p_tail3} {tail_on} {p_tail3} {tail_on+100p} 0)
iheat_5 0 xclk.xosc.xtail.xq5.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_6a 0 xclk.xosc.xtail.xq6a.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_6b 0 xclk.xosc.xtail.xq6b.t pwl(0 {p_tail1} {tail_on} {p_tail1} {tail_on+100p} 0)
iheat_7a 0 xclk.xosc.xtail.xq7a.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_7b 0 xclk.xosc.xtail.xq7b.t pwl(0 {p_tail2} {tail_on} {p_tail2} {tail_on+100p} 0)

* Let the step reach its 2 ps limit, 50 steps a 10 GHz cycle. At the default trtol the
* truncation estimate holds the step near 1.4 ps at tt and 1 ps at ff_cold, which doubles the run
* time at ff_cold and moves the calibration frequencies by 2 to 5 MHz.
* Nothing oscillates before the tail turns on, so the supply ramp and the bias settling run on
* Gear's rule in steps of up to 40 ps, and the trapezoidal rule with the 2 ps bound (step_bound)
* takes over 1 ns before the tail turns on. In the startup deck at tt the trapezoidal rule alone in
* steps of 10 to 40 ps failed to converge on the bias block's start.
.param tfine={tail_on-1n}
vtfine tfine_value 0 {tfine}
rtfine tfine_value 0 1k
nstep 0 step_fine
.model step_fine step_bound tfrom={tfine} step=2p
.options method=gear klu trtol=25
.tran 2p {tstop} 0 40p

.control
set num_threads=1
set wr_vecnames
save v(xclk.xosc.ti_p) v(xclk.xosc.ti_n) v(vtune) i(vhold) v(amp_low) v(vbt)
+ v(xclk.xosc.xcore.xpi.xqp.t) v(xclk.xosc.xcore.xpq.xqp.t) v(xclk.xosc.xtail.xq0a.t)
let f_turn = @vturn[dc]
let level_low = @vlow[dc]
let level_high = @vhigh[dc]
let hold_end = @vhold_end[dc]

* Pick the window end as the reach check does: toward 0.75 V while the mid count is at or below the
* target, which is while the mid frequency is below f_turn
* The ramp and the bias settling on Gear's rule, then the trapezoidal rule for the oscillator
let tfine = @vtfine[dc]
stop when time > $&tfine
run
option method=trap
delete all
stop when time > $&hold_end
resume
let tank_mid = v(xclk.xosc.ti_p) - v(xclk.xosc.ti_n)
let tfrom = hold_end - 3.5n
let tk_first = -1
let tk_last = -1
meas tran tk_first when tank_mid=0 rise=1 from=$&tfrom
meas tran tk_last when tank_mid=0 rise=33 from=$&tfrom
if tk_first < 0
  echo "loop_calibrate: error: oscillator not running at the mid preset"
  quit
end
let f_mid = 32 / (tk_last - tk_first)
let level_end = level_low
if f_mid < f_turn
  let level_end = level_high
end
print f_mid level_end
alter @vhold[dc] = $&level_end
delete all
resume
rusage trantime tranpoints traniter
let tank = v(xclk.xosc.ti_p) - v(xclk.xosc.ti_n)
wrdata calibrate.dat tank v(vtune) i(vhold) v(amp_low)
wrdata bias.dat v(vbt)
wrdata thermal.dat v(xclk.xosc.xcore.xpi.xqp.t) v(xclk.xosc.xcore.xpq.xqp.t) v(xclk.xosc.xtail.xq0a.t)
quit
.endc
.end
