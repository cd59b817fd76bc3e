QVCO bench: band sweep, start-up order and tank stress

.include $ROOT/blocks/qvco_osc.spice
.include $ROOT/blocks/cml_div2.spice
.include $ROOT/blocks/cml_div2_dummy.spice
.include $ROOT/blocks/seq_flop.spice
.include $ROOT/blocks/out_gate.spice

* sweep timing: start-up, then 24 segments of band and vtune
* tail code (set by the bench's script where it runs one)
.param tail_code0=0 tail_code1=0 tail_code2=1
.param tstart=4n tseg=2.8n tedge=50p
.param tstop={tstart+24*tseg}

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* local copy of the unit tail reference
ibias vcc vbt 250u
xqref vbt vbt vref 0 npn13G2 Nx=1
xrref vref 0 0 rppd w=1u l=3.5u
xcref vbt 0 cap_cmim w=30u l=30u

* tail enable, band code and vtune through real source impedance
vtail tail_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} 1 2)
xrtail tail_src tail_en 0 rppd w=1u l=3.5u

* tail code, and the logic's load on the detector's flags
vtail_code0 tail_code0_drive 0 {tail_code0*vdd}
rtail_code0 tail_code0_drive tail_code0 1k
vtail_code1 tail_code1_drive 0 {tail_code1*vdd}
rtail_code1 tail_code1_drive tail_code1 1k
vtail_code2 tail_code2_drive 0 {tail_code2*vdd}
rtail_code2 tail_code2_drive tail_code2 1k
camp_low amp_low 0 5f
camp_high amp_high 0 5f
vband0 b0_src 0 pulse(0 {vdd} {tstart+3*tseg} {tedge} {tedge} {3*tseg-tedge} {6*tseg})
vband1 b1_src 0 pulse(0 {vdd} {tstart+6*tseg} {tedge} {tedge} {6*tseg-tedge} {12*tseg})
vband2 b2_src 0 pulse(0 {vdd} {tstart+12*tseg} {tedge} {tedge} {12*tseg-tedge} {24*tseg})
xrb0 b0_src b0 0 rppd w=1u l=3.5u
xrb1 b1_src b1 0 rppd w=1u l=3.5u
xrb2 b2_src b2 0 rppd w=1u l=3.5u
vtune_src vt_src 0 pwl(0 0.3 {tstart} 0.3 {tstart+tseg-tedge} 0.3 {tstart+tseg} 0.55 {tstart+2*tseg-tedge} 0.55
+ {tstart+2*tseg} 0.8 {tstart+3*tseg-tedge} 0.8 {tstart+3*tseg} 0.3) r={tstart}
xrvt vt_src vtune 0 rppd w=1u l=3.5u

* oscillator
xosc cki_p cki_n ckq_p ckq_n vtune b0 b1 b2 tail_en tail_code0 tail_code1 tail_code2
+ amp_low amp_high vbt vdd vcc 0 qvco_osc

* loads on I: first divider, flop clock and dummy data, I gate
xdiv cki_p cki_n div_ip div_in div_qp div_qn vbt vcc 0 cml_div2
xflop cki_p cki_n ckq_p ckq_n flop_out vbt vdd vcc 0 seq_flop
xgate_i cki_p cki_n gate_en gi_p gi_n vbt vdd vcc 0 out_gate

* loads on Q: dummy divider clock stage, flop data and dummy clock, Q gate
xdummy ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xgate_q ckq_p ckq_n gate_en gq_p gq_n vbt vdd vcc 0 out_gate

* gates enabled
xren vdd gate_en 0 rppd w=1u l=3.5u

* wire estimates
cw_cki_p cki_p 0 15f
cw_cki_n cki_n 0 15f
cw_ckq_p ckq_p 0 15f
cw_ckq_n ckq_n 0 15f
cw_div_ip div_ip 0 15f
cw_div_in div_in 0 15f
cw_div_qp div_qp 0 15f
cw_div_qn div_qn 0 15f
cw_gi_p gi_p 0 15f
cw_gi_n gi_n 0 15f
cw_gq_p gq_p 0 15f
cw_gq_n gq_n 0 15f
cw_flop_out flop_out 0 5f

* Wrong-order injection, Q ahead of I by a quarter period. The capacitors are altered up to 40 fF
* only for the forced run, so they load nothing during the sweep.
vinj_ip inj_ip 0 sin(0 1.2 8g 0.3n 1g 0)
vinj_in inj_in 0 sin(0 1.2 8g 0.3n 1g 180)
vinj_qp inj_qp 0 sin(0 1.2 8g 0.3n 1g 90)
vinj_qn inj_qn 0 sin(0 1.2 8g 0.3n 1g 270)
cinj_ip inj_ip xosc.ti_p 1e-21
cinj_in inj_in xosc.ti_n 1e-21
cinj_qp inj_qp xosc.tq_p 1e-21
cinj_qn inj_qn xosc.tq_n 1e-21

.save all @q.xosc.xcore.xqt0.qnpn13g2[ic] @q.xosc.xcore.xqt1.qnpn13g2[ic] @q.xosc.xcore.xqt2.qnpn13g2[ic]
+ @q.xosc.xcore.xqt3.qnpn13g2[ic] @q.xosc.xcore.xqt4.qnpn13g2[ic] @q.xosc.xcore.xqt5.qnpn13g2[ic]

.options method=trap klu
.control
set num_threads=1
let t0 = 4e-9
let tp = 2.8e-9
let tend = t0 + 24*tp

* run the sweep from rest
echo qvco: sweep of 8 bands at 3 vtune points from rest
tran 2p $&tend 0 2p
let vi = v(xosc.ti_p) - v(xosc.ti_n)
let vq = v(xosc.tq_p) - v(xosc.tq_n)

* check the order at the end of start-up
let tf = t0 - 1e-9
let ta = -1
let tb = -1
let tq = -1
meas tran ta when vi=0 rise=1 from=$&tf
meas tran tb when vi=0 rise=2 from=$&tf
meas tran tq when vq=0 rise=1 from=$&ta
let lag = (tq - ta) / (tb - ta)
let lead_rest = 0
if ta > 0 & tb > ta & tq > ta & lag > 0.15 & lag < 0.35
  let lead_rest = 1
end
echo qvco: start-up from rest, Q lags I by $&lag of a period

* measure each band and vtune point over 20 cycles
let volts = vector(3)
let volts[0] = 0.3
let volts[1] = 0.55
let volts[2] = 0.8
let seg = 0
let f0 = 0
while seg < 24
  let band = floor(seg / 3)
  let point = seg - 3*band
  let vt = volts[point]
  let tf = t0 + seg*tp + 0.3e-9
  let tl = t0 + (seg + 1)*tp
  let ta = -1
  let tb = -1
  meas tran ta when vi=0 rise=1 from=$&tf
  meas tran tb when vi=0 rise=21 from=$&tf
  if ta > 0 & tb > ta & tb < tl
    let freq = 20 / (tb - ta) / 1e9
    echo qvco_point band=$&band vtune=$&vt freq_ghz=$&freq
    if seg = 0
      let f0 = freq
    end
  else
    echo qvco_point_failed band=$&band vtune=$&vt
  end
  meas tran tank_lo min v(xosc.ti_p) from=$&tf to=$&tl
  meas tran tank_hi max v(xosc.ti_p) from=$&tf to=$&tl
  meas tran buf_lo min v(cki_p) from=$&tf to=$&tl
  meas tran buf_hi max v(cki_p) from=$&tf to=$&tl
  meas tran buf_cm avg v(cki_p) from=$&tf to=$&tl
  let tank_vpp = tank_hi - tank_lo
  let buf_vpp = buf_hi - buf_lo
  echo qvco_swing band=$&band vtune=$&vt tank_vpp=$&tank_vpp buf_vpp=$&buf_vpp buf_cm=$&buf_cm
  let seg = seg + 1
end

* check that band switching kept the order
let tf = tend - 0.5e-9
let ta = -1
let tb = -1
let tq = -1
meas tran ta when vi=0 rise=1 from=$&tf
meas tran tb when vi=0 rise=2 from=$&tf
meas tran tq when vq=0 rise=1 from=$&ta
let lag = (tq - ta) / (tb - ta)
let lead_end = 0
if ta > 0 & tb > ta & tq > ta & lag > 0.15 & lag < 0.35
  let lead_end = 1
end
echo qvco: order after the sweep, Q lags I by $&lag of a period

* tail current over the last segment
let itail = @q.xosc.xcore.xqt0.qnpn13g2[ic] + @q.xosc.xcore.xqt1.qnpn13g2[ic] + @q.xosc.xcore.xqt2.qnpn13g2[ic]
+ + @q.xosc.xcore.xqt3.qnpn13g2[ic] + @q.xosc.xcore.xqt4.qnpn13g2[ic] + @q.xosc.xcore.xqt5.qnpn13g2[ic]
let tf = tend - tp
meas tran tail_a avg itail from=$&tf to=$&tend
let qvco_tail_ma = tail_a * 1000

* find the largest voltage across any sg13_lv device in the tanks
let lv_stress_v = 0
foreach tank xbi xbq
  foreach bit 0 1 2
    let sw_a = v(xosc.{$tank}.a$bit)
    let sw_g = v(xosc.{$tank}.g$bit)
    let sw_k = v(xosc.{$tank}.k$bit)
    let diff1 = abs(sw_a - sw_g)
    let diff2 = abs(sw_a - sw_k)
    let diff3 = abs(sw_g - sw_k)
    let diff4 = abs(sw_a)
    let diff5 = abs(sw_k)
    let diff6 = abs(sw_g)
    foreach pair diff1 diff2 diff3 diff4 diff5 diff6
      meas tran peak max $pair
      if peak > lv_stress_v
        let lv_stress_v = peak
      end
    end
  end
  foreach gate vap van vbp vbn
    let diff1 = abs(v(xosc.{$tank}.$gate) - v(vtune))
    let diff2 = abs(v(xosc.{$tank}.$gate))
    foreach pair diff1 diff2
      meas tran peak max $pair
      if peak > lv_stress_v
        let lv_stress_v = peak
      end
    end
  end
end

echo lv_stress_v = $&lv_stress_v
echo qvco_tail_ma = $&qvco_tail_ma
set lead_rest = $&lead_rest
set lead_end = $&lead_end
let finj = 0.9 * f0 * 1e9
set finj = $&finj

* force the wrong order, then release it
echo qvco: forced start with Q ahead of I
reset
alter @vinj_ip[sin] = [ 0 1.2 $finj 0.3n 1g 0 ]
alter @vinj_in[sin] = [ 0 1.2 $finj 0.3n 1g 180 ]
alter @vinj_qp[sin] = [ 0 1.2 $finj 0.3n 1g 90 ]
alter @vinj_qn[sin] = [ 0 1.2 $finj 0.3n 1g 270 ]
alter cinj_ip = 40f
alter cinj_in = 40f
alter cinj_qp = 40f
alter cinj_qn = 40f
tran 2p 8n 0 2p
let vi = v(xosc.ti_p) - v(xosc.ti_n)
let vq = v(xosc.tq_p) - v(xosc.tq_n)
let ta = -1
let tb = -1
let tq = -1
meas tran tw when vi=0 rise=1 from=1.5n
meas tran tww when vi=0 rise=2 from=1.5n
meas tran tqw when vq=0 rise=1 from=tw
let lag_forced = (tqw - tw) / (tww - tw)
meas tran ta when vi=0 rise=1 from=7.5n
meas tran tb when vi=0 rise=2 from=7.5n
meas tran tq when vq=0 rise=1 from=$&ta
let lag = (tq - ta) / (tb - ta)
let lead_forced = 0
if ta > 0 & tb > ta & tq > ta & lag > 0.15 & lag < 0.35
  let lead_forced = 1
end
echo qvco: during injection Q lags I by $&lag_forced of a period, after release by $&lag

* report
let i_leads_q = $lead_rest * $lead_end * lead_forced
echo i_leads_q = $&i_leads_q
rusage time
.endc
.end
