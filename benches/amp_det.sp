* Tank amplitude detector trip points and settling

.include $ROOT/blocks/amp_det.spice

* supplies, ramped from zero
vvcc vcc 0 pwl(0 0 0.3n {vcc})
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* bias block, with a diode in place of the pump's reference input
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u      ; the pump reference unit's size
cw_vbt vbt 0 50f

* amplitude a side
* 0.5 V while the bias settles and the load is read, steps between 0.4 and 0.5 V for the settling,
* then a rising ramp of 1 mV/ns from 0.4 to 0.7 V for the trip points. The first step starts from
* 0.4 V reached from below. No row reads the release levels, so the ramp does not come back down.
vamp amp 0 pwl(0 0 50n 0.5 100n 0.5 110n 0.35 130n 0.35 140n 0.4 170n 0.4 170.1n 0.5 250n 0.5
+ 250.1n 0.4 330n 0.4 630n 0.7)

* tanks at 10 GHz, I leading Q, each side behind half the tank's 450 Ohm
bdrive_ip src_ip 0 v = v(vcc) + v(amp) * sin(6.283185307e10 * time)
bdrive_in src_in 0 v = v(vcc) - v(amp) * sin(6.283185307e10 * time)
bdrive_qp src_qp 0 v = v(vcc) - v(amp) * cos(6.283185307e10 * time)
bdrive_qn src_qn 0 v = v(vcc) + v(amp) * cos(6.283185307e10 * time)
rs_ip src_ip ti_p 225
rs_in src_in ti_n 225
rs_qp src_qp tq_p 225
rs_qn src_qn tq_n 225
cw_ip ti_p 0 3f
cw_in ti_n 0 3f
cw_qp tq_p 0 3f
cw_qn tq_n 0 3f

xdet ti_p ti_n tq_p tq_n amp_low amp_high vbt vdd vcc 0 amp_det

* synchroniser inputs of the logic
xsync_low sync_low amp_low vdd 0 sg13g2_inv_1
xsync_high sync_high amp_high vdd 0 sg13g2_inv_1

.options method=trap

.control
set num_threads=1
save v(amp) v(ti_p) v(vcc) v(vdd) v(src_ip) v(amp_low) v(amp_high) v(xdet.peak) v(xdet.replica)
tran 2p 630n 0 2p

* load on one tank node at 0.5 V a side, from the current's parts in phase with the voltage and
* with its slope
let vn = v(ti_p) - v(vcc)
let in = (v(src_ip) - v(ti_p)) / 225
let slope = deriv(vn)
let pin = integ(in * vn)
let pvv = integ(vn * vn)
let qin = integ(in * slope)
let qss = integ(slope * slope)
meas tran pin1 find pin at=80n
meas tran pin2 find pin at=100n
meas tran pvv1 find pvv at=80n
meas tran pvv2 find pvv at=100n
meas tran qin1 find qin at=80n
meas tran qin2 find qin at=100n
meas tran qss1 find qss at=80n
meas tran qss2 find qss at=100n
let load_ohm = (pvv2 - pvv1) / (pin2 - pin1)
let load_kohm = load_ohm / 1000
let load_ff = (qin2 - qin1) / (qss2 - qss1) * 1e15
let share_pct = 450 / (2 * load_ohm) * 100
echo amp_det_load_kohm = $&load_kohm
echo amp_det_load_ff = $&load_ff
echo amp_det_tank_share_pct = $&share_pct

* trip amplitudes, read on the node over the last cycle before the flag crosses
meas tran vdd_now find v(vdd) at=100n
let half = vdd_now / 2
meas tran t_low_rise when v(amp_low)=$&half rise=1 from=330n to=630n
meas tran t_high_rise when v(amp_high)=$&half rise=1 from=330n to=630n
let t1 = t_low_rise - 100p
meas tran low_rise_v max vn from=$&t1 to=$&t_low_rise
let t1 = t_high_rise - 100p
meas tran high_rise_v max vn from=$&t1 to=$&t_high_rise
echo amp_low_trip_v = $&low_rise_v
echo amp_high_trip_v = $&high_rise_v

* settling of amp_low after steps of 0.4 to 0.5 V and back
meas tran t_step_up when v(amp_low)=$&half rise=1 from=170n to=250n
meas tran t_step_down when v(amp_low)=$&half fall=1 from=250n to=330n
let settle_up = (t_step_up - 170e-9) * 1e9
let settle_down = (t_step_down - 250e-9) * 1e9
let settle = settle_up
if settle_down > settle
  let settle = settle_down
end
echo amp_settle_rise_ns = $&settle_up
echo amp_settle_fall_ns = $&settle_down
echo amp_settle_ns = $&settle

meas tran peak_v find v(xdet.peak) at=100n
meas tran replica_v find v(xdet.replica) at=100n
echo amp_det_peak_v = $&peak_v
echo amp_det_replica_v = $&replica_v
.endc
.end
