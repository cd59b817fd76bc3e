* Oscillator start-up order

.include $ROOT/blocks/qvco_osc.spice
.include $ROOT/blocks/qpll_top.spice

* The tail turns on once vbt has settled from the ramp (40 ns at ss_hot), and the order is read
* 10 ns later. Both starts run at the code the amplitude calibration stops at in band 4 at tt: at
* the lowest and the highest code as well, one sample would take 22 minutes, past the bench's 20.
.param tail_code0=1 tail_code1=1 tail_code2=0
.param tail_on=45n tread=10n tedge=50p
.param tstop={tail_on+tread+1n}
.param inj=0 finj=9g

* supplies, ramped from zero
vvcc vcc 0 pwl(0 0 0.3n {vcc})
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* bias block, with a diode in place of the pump's reference input
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u      ; the pump reference unit's size, so iref sits where the pump holds it
cw_vbt vbt 0 50f

* band 4 at mid-window, tail enable at reset release, gates enabled, through 1 kOhm
vband0 band0_drive 0 0
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband2 band2_drive 0 pwl(0 0 0.3n {vdd})
rband2 band2_drive band2 1k
vgate_en gate_en_drive 0 pwl(0 0 0.3n {vdd})
rgate_en gate_en_drive gate_en 1k
vtail_en tail_en_drive 0 pwl(0 0 {tail_on} 0 {tail_on+tedge} {vdd})
rtail_en tail_en_drive tail_en 1k

* tail code with the supply, and the logic's load on the detector's flags
vtail_code0 tail_code0_drive 0 pwl(0 0 0.3n {tail_code0*vdd})
rtail_code0 tail_code0_drive tail_code0 1k
vtail_code1 tail_code1_drive 0 pwl(0 0 0.3n {tail_code1*vdd})
rtail_code1 tail_code1_drive tail_code1 1k
vtail_code2 tail_code2_drive 0 pwl(0 0 0.3n {tail_code2*vdd})
rtail_code2 tail_code2_drive tail_code2 1k
camp_low amp_low 0 5f
camp_high amp_high 0 5f
vtune_drive vtune_src 0 0.55
rtune vtune_src vtune 2k

* oscillator with its 10 GHz loads, the 5 GHz divider on the first divider's output
xclk vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2 amp_low amp_high gate_en d1i_p d1i_n
+ out_i out_ib out_q out_qb i_leads vbt vdd vcc 0 qpll_clocks
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
cload_i out_i 0 40f
cload_ib out_ib 0 40f
cload_q out_q 0 40f
cload_qb out_qb 0 40f
cw_d1_p d1i_p 0 8f
cw_d1_n d1i_n 0 8f
cw_d2_p d2i_p 0 8f
cw_d2_n d2i_n 0 8f

* Wrong-order injection, Q ahead of I by a quarter period, from the tail enable and decaying in
* 1 ns. Its amplitude is zero for the free starts; current sources load nothing once it has gone.
iinj_ip 0 xclk.xosc.ti_p sin(0 {inj} {finj} {tail_on} 1g 0)
iinj_in 0 xclk.xosc.ti_n sin(0 {inj} {finj} {tail_on} 1g 180)
iinj_qp 0 xclk.xosc.tq_p sin(0 {inj} {finj} {tail_on} 1g 90)
iinj_qn 0 xclk.xosc.tq_n sin(0 {inj} {finj} {tail_on} 1g 270)

* Steps of 4 ps give 25 points a cycle, enough to read the order. Nothing oscillates before the
* tail turns on, so the supply ramp and the bias settling run on Gear's rule in steps of up to 40 ps,
* and the trapezoidal rule with the 4 ps bound takes over 1 ns before the tail turns on. At tt the
* settled vbt 1 ns before tail-on agreed with a run in 4 ps trapezoidal steps within 0.15 mV; the
* trapezoidal rule alone in steps of 10 to 40 ps failed to converge on the bias block's start.
.param tfine={tail_on-1n}
nstep 0 step_fine
.model step_fine step_bound tfrom={tfine} step=4p
.options method=gear klu
.tran 4p {tstop} 0 40p

.control
set num_threads=1
let tail_on = 45e-9
let tfine = tail_on - 1e-9
let tread = 10e-9
let tfrom = tail_on + tread - 0.5e-9
let tend = tail_on + tread + 0.9e-9
let tinj = tail_on + 1e-9

* start from rest
echo startup: free start from the supply ramp
stop when time > $&tfine
run
option method=trap
delete all
resume
let vi = v(xclk.xosc.ti_p) - v(xclk.xosc.ti_n)
let vq = v(xclk.xosc.tq_p) - v(xclk.xosc.tq_n)
meas tran ta when vi=0 rise=1 from=$&tfrom
meas tran tb when vi=0 rise=2 from=$&tfrom
meas tran tq when vq=0 rise=1 from=$&ta
meas tran flop_free find v(i_leads) at=$&tend
meas tran vdd_end find v(vdd) at=$&tend
let lag_free = (tq - ta) / (tb - ta)
let freq_free = 1 / (tb - ta)
let free_ok = 0
if lag_free > 0.15 & lag_free < 0.35 & flop_free > vdd_end / 2
  let free_ok = 1
end
echo startup: free start, Q lags I by $&lag_free of a period, i_leads at $&flop_free V
set finj = "$&freq_free"
set free_ok = "$&free_ok"
set lag_free = "$&lag_free"

* start with Q forced ahead
echo startup: start with a Q-leading injection
alterparam inj=2.7m
alterparam finj=$finj
reset
option method=gear
stop when time > $&tfine
run
option method=trap
delete all
resume
let vi = v(xclk.xosc.ti_p) - v(xclk.xosc.ti_n)
let vq = v(xclk.xosc.tq_p) - v(xclk.xosc.tq_n)
meas tran tw when vi=0 rise=1 from=$&tinj
meas tran tww when vi=0 rise=2 from=$&tinj
meas tran tqw when vq=0 rise=1 from=$&tw
let lag_injected = (tqw - tw) / (tww - tw)
meas tran ta when vi=0 rise=1 from=$&tfrom
meas tran tb when vi=0 rise=2 from=$&tfrom
meas tran tq when vq=0 rise=1 from=$&ta
meas tran flop_forced find v(i_leads) at=$&tend
meas tran vdd_end find v(vdd) at=$&tend
let lag_forced = (tq - ta) / (tb - ta)
let forced_ok = 0
if lag_forced > 0.15 & lag_forced < 0.35 & flop_forced > vdd_end / 2
  let forced_ok = 1
end
echo startup: during the injection Q lags I by $&lag_injected of a period, after it by $&lag_forced, i_leads at $&flop_forced V

* report
let i_leads_q = $free_ok * forced_ok
echo i_leads_q = $&i_leads_q
echo lag_free = $lag_free
echo lag_forced = $&lag_forced
rusage time
.endc
.end
