* Output gate park and release

.param fclk=10e9 amp_low=0.4

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/prebuf.spice
.include $ROOT/blocks/out_gate.spice
.include $ROOT/blocks/cml_buf.spice

* supplies
* Every source ramps up from zero because the operating point with the supplies on does not
* converge at every corner.
vvcc vcc 0 pwl(0 0 1n {vcc})
vvdd vdd 0 pwl(0 0 1n {vdd})
vgate vccg 0 pwl(0 0 1n {vcc})
vgate_dd vddg 0 pwl(0 0 1n {vdd})

* bias block, with a diode in place of the pump's reference input
* It settles within 40 ns of the ramp at every corner (ss_hot is the slowest), so nothing is read before.
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u
cw_vbt vbt 0 50f

* tank stand-in through 100 ohm
* The run is repeated at both ends of the amplitude that the calibration may leave on the tank
* (0.4 to 0.6 V a side), each end set on the sources by alter.
vt_p st_p vcc sin(0 {amp_low} {fclk} 0 0 0)
vt_n st_n vcc sin(0 {amp_low} {fclk} 0 0 180)
rt_p st_p t_p 100
rt_n st_n t_n 100
xpre t_p t_n ck_p ck_n vbt vcc 0 prebuf

* estimated clock inputs of the divider and flop on the pre-buffer output
cload_ck_p ck_p 0 40f
cload_ck_n ck_n 0 40f

* hold parked through power-up and the bias settling, and release at 41.2 ns
* Then park at t_k and release 1 ns later, stepping the edge by an eighth of a period each time.
ven_src en_src 0 pwl(
+ 0 0 41200.0p 0 41230.0p {vdd}
+ 42500.0p {vdd} 42530.0p 0
+ 43500.0p 0 43530.0p {vdd}
+ 44512.5p {vdd} 44542.5p 0
+ 45512.5p 0 45542.5p {vdd}
+ 46525.0p {vdd} 46555.0p 0
+ 47525.0p 0 47555.0p {vdd}
+ 48537.5p {vdd} 48567.5p 0
+ 49537.5p 0 49567.5p {vdd}
+ 50550.0p {vdd} 50580.0p 0
+ 51550.0p 0 51580.0p {vdd}
+ 52562.5p {vdd} 52592.5p 0
+ 53562.5p 0 53592.5p {vdd}
+ 54575.0p {vdd} 54605.0p 0
+ 55575.0p 0 55605.0p {vdd}
+ 56587.5p {vdd} 56617.5p 0
+ 57587.5p 0 57617.5p {vdd}
+ )
xen en en_src vdd 0 sg13g2_buf_1

* gate and buffer under test
xgate ck_p ck_n en g_p g_n vbt vddg vccg 0 out_gate
xbuf g_p g_n out_p out_n vbt vccg 0 cml_buf
cw_g_p g_p 0 10f
cw_g_n g_n 0 10f

* serializer input
cser_p out_p 0 40f
cser_n out_n 0 40f

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run at the lowest calibrated amplitude
tran 2p 58.6n 0 2p
wrdata gate_wave_low.dat v(out_p)-v(out_n) v(en)

* run again at the amp_high alarm
alter @vt_p[sin] = [ 0 0.6 10e9 0 0 0 ]
alter @vt_n[sin] = [ 0 0.6 10e9 0 0 180 ]
tran 2p 58.6n 0 2p
wrdata gate_wave_high.dat v(out_p)-v(out_n) v(en)

* measure the buffer before the first park at amp_high
meas tran out_max max v(out_p) from=41.8n to=42.4n
meas tran out_min min v(out_p) from=41.8n to=42.4n
meas tran cc_avg avg i(vgate) from=41.8n to=42.4n
meas tran dd_avg avg i(vgate_dd) from=41.8n to=42.4n
let swing_mv = 1000 * (out_max - out_min)

* time the buffer's 10 to 90 % edge into the serializer load
let edge_low = out_min + 0.1 * (out_max - out_min)
let edge_high = out_min + 0.9 * (out_max - out_min)
meas tran buf_rise trig v(out_p) val=$&edge_low td=41.8n rise=1 targ v(out_p) val=$&edge_high td=41.8n rise=1
meas tran buf_fall trig v(out_p) val=$&edge_high td=41.8n fall=1 targ v(out_p) val=$&edge_low td=41.8n fall=1
let rise_ps = 1e12 * buf_rise
let fall_ps = 1e12 * buf_fall
echo "buf_rise_ps = $&rise_ps"
echo "buf_fall_ps = $&fall_ps"
let supply_ma = -1000 * (cc_avg + dd_avg)
echo "buf_swing_mv = $&swing_mv"
echo "gate_supply_ma = $&supply_ma"
.endc
.end
