* Output gate park and release

.param fclk=10e9 tank_amp=0.5

.include $ROOT/blocks/prebuf.spice
.include $ROOT/blocks/out_gate.spice
.include $ROOT/blocks/cml_buf.spice

* supplies
* Every source ramps up from zero because the operating point with the supplies on does not
* converge at every corner.
vvcc vcc 0 pwl(0 0 0.2n {vcc})
vvdd vdd 0 pwl(0 0 0.2n {vdd})
vgate vccg 0 pwl(0 0 0.2n {vcc})
vgate_dd vddg 0 pwl(0 0 0.2n {vdd})

* bias line from one reference unit
iref vcc vbt pwl(0 0 0.2n 250u)
xqref vbt vbt vref_e 0 npn13G2 Nx=1
xrref vref_e 0 0 rppd w=1u l=3.5u

* tank stand-in through 100 ohm
vt_p st_p vcc sin(0 {tank_amp} {fclk} 0 0 0)
vt_n st_n vcc sin(0 {tank_amp} {fclk} 0 0 180)
rt_p st_p t_p 100
rt_n st_n t_n 100
xpre t_p t_n ck_p ck_n vbt vcc 0 prebuf

* estimated clock inputs of the divider and flop on the pre-buffer output
cload_ck_p ck_p 0 40f
cload_ck_n ck_n 0 40f

* hold parked through power-up and release at 1.2 ns
* Then park at t_k and release 1 ns later, stepping the edge by an eighth of a period each time.
ven_src en_src 0 pwl(
+ 0 0 1200p 0 1230p {vdd}
+ 2500.0p {vdd} 2530.0p 0
+ 3500.0p 0 3530.0p {vdd}
+ 4512.5p {vdd} 4542.5p 0
+ 5512.5p 0 5542.5p {vdd}
+ 6525.0p {vdd} 6555.0p 0
+ 7525.0p 0 7555.0p {vdd}
+ 8537.5p {vdd} 8567.5p 0
+ 9537.5p 0 9567.5p {vdd}
+ 10550.0p {vdd} 10580.0p 0
+ 11550.0p 0 11580.0p {vdd}
+ 12562.5p {vdd} 12592.5p 0
+ 13562.5p 0 13592.5p {vdd}
+ 14575.0p {vdd} 14605.0p 0
+ 15575.0p 0 15605.0p {vdd}
+ 16587.5p {vdd} 16617.5p 0
+ 17587.5p 0 17617.5p {vdd}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 18.6n 0 2p
wrdata gate_wave.dat v(out_p)-v(out_n) v(en)

* measure a running stretch before the first park
meas tran out_max max v(out_p) from=1.8n to=2.4n
meas tran out_min min v(out_p) from=1.8n to=2.4n
meas tran cc_avg avg i(vgate) from=1.8n to=2.4n
meas tran dd_avg avg i(vgate_dd) from=1.8n to=2.4n
let swing_mv = 1000 * (out_max - out_min)
let supply_ma = -1000 * (cc_avg + dd_avg)
echo "buf_swing_mv = $&swing_mv"
echo "gate_supply_ma = $&supply_ma"
.endc
.end
