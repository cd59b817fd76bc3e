* Sequence flop read in both phase orders

.param fclk=10e9 tank_amp=0.5 tank_min=0.145

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/prebuf.spice
.include $ROOT/blocks/seq_flop.spice

* supplies
* Every source ramps up from zero because the operating point with the supplies on does not
* converge at every corner.
vvcc vcc 0 pwl(0 0 1n {vcc})
vvdd vdd 0 pwl(0 0 1n {vdd})
vflop vccf 0 pwl(0 0 1n {vcc})

* bias block, with a diode in place of the pump's reference input
* It settles within 40 ns of the ramp at every corner (ss_hot is the slowest), so nothing is read before.
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u
cw_vbt vbt 0 50f

* I leading Q, nominal tank swing
vti_p1 si_p1 vcc sin(0 {tank_amp} {fclk} 0 0 0)
vti_n1 si_n1 vcc sin(0 {tank_amp} {fclk} 0 0 180)
vtq_p1 sq_p1 vcc sin(0 {tank_amp} {fclk} 0 0 -90)
vtq_n1 sq_n1 vcc sin(0 {tank_amp} {fclk} 0 0 90)
rti_p1 si_p1 ti_p1 100
rti_n1 si_n1 ti_n1 100
rtq_p1 sq_p1 tq_p1 100
rtq_n1 sq_n1 tq_n1 100
xpi1 ti_p1 ti_n1 cki_p1 cki_n1 vbt vcc 0 prebuf
xpq1 tq_p1 tq_n1 ckq_p1 ckq_n1 vbt vcc 0 prebuf
xdut1 cki_p1 cki_n1 ckq_p1 ckq_n1 lead1 vbt vdd vccf 0 seq_flop
xsync1 lead1_b lead1 vdd 0 sg13g2_inv_1

* Q leading I, nominal tank swing
vti_p2 si_p2 vcc sin(0 {tank_amp} {fclk} 0 0 0)
vti_n2 si_n2 vcc sin(0 {tank_amp} {fclk} 0 0 180)
vtq_p2 sq_p2 vcc sin(0 {tank_amp} {fclk} 0 0 90)
vtq_n2 sq_n2 vcc sin(0 {tank_amp} {fclk} 0 0 270)
rti_p2 si_p2 ti_p2 100
rti_n2 si_n2 ti_n2 100
rtq_p2 sq_p2 tq_p2 100
rtq_n2 sq_n2 tq_n2 100
xpi2 ti_p2 ti_n2 cki_p2 cki_n2 vbt vcc 0 prebuf
xpq2 tq_p2 tq_n2 ckq_p2 ckq_n2 vbt vcc 0 prebuf
xdut2 cki_p2 cki_n2 ckq_p2 ckq_n2 lead2 vbt vdd vccf 0 seq_flop
xsync2 lead2_b lead2 vdd 0 sg13g2_inv_1

* I leading Q, smallest clock swing
vti_p3 si_p3 vcc sin(0 {tank_min} {fclk} 0 0 0)
vti_n3 si_n3 vcc sin(0 {tank_min} {fclk} 0 0 180)
vtq_p3 sq_p3 vcc sin(0 {tank_min} {fclk} 0 0 -90)
vtq_n3 sq_n3 vcc sin(0 {tank_min} {fclk} 0 0 90)
rti_p3 si_p3 ti_p3 100
rti_n3 si_n3 ti_n3 100
rtq_p3 sq_p3 tq_p3 100
rtq_n3 sq_n3 tq_n3 100
xpi3 ti_p3 ti_n3 cki_p3 cki_n3 vbt vcc 0 prebuf
xpq3 tq_p3 tq_n3 ckq_p3 ckq_n3 vbt vcc 0 prebuf
xdut3 cki_p3 cki_n3 ckq_p3 ckq_n3 lead3 vbt vdd vccf 0 seq_flop
xsync3 lead3_b lead3 vdd 0 sg13g2_inv_1

* Q leading I, smallest clock swing
vti_p4 si_p4 vcc sin(0 {tank_min} {fclk} 0 0 0)
vti_n4 si_n4 vcc sin(0 {tank_min} {fclk} 0 0 180)
vtq_p4 sq_p4 vcc sin(0 {tank_min} {fclk} 0 0 90)
vtq_n4 sq_n4 vcc sin(0 {tank_min} {fclk} 0 0 270)
rti_p4 si_p4 ti_p4 100
rti_n4 si_n4 ti_n4 100
rtq_p4 sq_p4 tq_p4 100
rtq_n4 sq_n4 tq_n4 100
xpi4 ti_p4 ti_n4 cki_p4 cki_n4 vbt vcc 0 prebuf
xpq4 tq_p4 tq_n4 ckq_p4 ckq_n4 vbt vcc 0 prebuf
xdut4 cki_p4 cki_n4 ckq_p4 ckq_n4 lead4 vbt vdd vccf 0 seq_flop
xsync4 lead4_b lead4 vdd 0 sg13g2_inv_1

* estimated clock inputs of the divider and gate on each pre-buffer output
cload_cki_p1 cki_p1 0 40f
cload_cki_n1 cki_n1 0 40f
cload_ckq_p1 ckq_p1 0 40f
cload_ckq_n1 ckq_n1 0 40f
cload_cki_p2 cki_p2 0 40f
cload_cki_n2 cki_n2 0 40f
cload_ckq_p2 ckq_p2 0 40f
cload_ckq_n2 ckq_n2 0 40f
cload_cki_p3 cki_p3 0 40f
cload_cki_n3 cki_n3 0 40f
cload_ckq_p3 ckq_p3 0 40f
cload_ckq_n3 ckq_n3 0 40f
cload_cki_p4 cki_p4 0 40f
cload_cki_n4 cki_n4 0 40f
cload_ckq_p4 ckq_p4 0 40f
cload_ckq_n4 ckq_n4 0 40f

.options klu

.control
set num_threads=1
tran 2p 48n 0 2p

* read each flop over the last nanosecond
meas tran lead1_avg avg v(lead1) from=47n to=48n
meas tran lead2_avg avg v(lead2) from=47n to=48n
meas tran lead3_avg avg v(lead3) from=47n to=48n
meas tran lead4_avg avg v(lead4) from=47n to=48n
meas tran nominal_pp pp v(cki_p1) from=47n to=48n
meas tran smallest_pp pp v(cki_p3) from=47n to=48n
meas tran flop_cc avg i(vflop) from=47n to=48n
meas tran vdd_level avg v(vdd) from=47n to=48n

* count an order only when it reads within 10 % of the rail at both swings
let high_level = 0.9 * vdd_level
let low_level = 0.1 * vdd_level
let read_first = (lead1_avg gt high_level) * (lead3_avg gt high_level)
let read_second = (lead2_avg lt low_level) * (lead4_avg lt low_level)
let orders = read_first + read_second
let nominal_mv = 1000 * nominal_pp
let smallest_mv = 1000 * smallest_pp
let flop_ma = -250 * flop_cc
echo "clock_pp_mv = $&nominal_mv"
echo "clock_min_pp_mv = $&smallest_mv"
echo "flop_supply_ma = $&flop_ma"
echo "orders_read = $&orders"
.endc
.end
