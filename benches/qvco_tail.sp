* Oscillator tail current per code

.include $ROOT/blocks/qvco_tail.spice

* The tail turns on once vbt has settled from the ramp (40 ns at ss_hot), steps through the codes
* every 40 ns, and is kicked off for two logic cycles at the top code.
.param tail_on=60n dwell=40n kick=25.6n

* supplies, ramped from zero
vvcc vcc 0 pwl(0 0 0.3n {vcc})
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* bias block, with a diode in place of the pump's reference input
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u      ; the pump reference unit's size
cw_vbt vbt 0 50f

* tail node held at a collector voltage through the coil centre taps' resistance
vcol col 0 1.5
rcol col tail 10
cw_tail tail 0 100f

* enable and code, through 1 kOhm, code steps 0 to 7
vtail_en tail_en_drive 0 pwl(0 0 {tail_on} 0 {tail_on+50p} {vdd}
+ {tail_on+8*dwell} {vdd} {tail_on+8*dwell+50p} 0
+ {tail_on+8*dwell+kick} 0 {tail_on+8*dwell+kick+50p} {vdd})
rtail_en tail_en_drive tail_en 1k
vcode0 code0_drive 0 pwl(0 0 {tail_on+1*dwell} 0 {tail_on+1*dwell+50p} {vdd} {tail_on+2*dwell} {vdd} {tail_on+2*dwell+50p} 0
+ {tail_on+3*dwell} 0 {tail_on+3*dwell+50p} {vdd} {tail_on+4*dwell} {vdd} {tail_on+4*dwell+50p} 0
+ {tail_on+5*dwell} 0 {tail_on+5*dwell+50p} {vdd} {tail_on+6*dwell} {vdd} {tail_on+6*dwell+50p} 0
+ {tail_on+7*dwell} 0 {tail_on+7*dwell+50p} {vdd})
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 pwl(0 0 {tail_on+2*dwell} 0 {tail_on+2*dwell+50p} {vdd} {tail_on+4*dwell} {vdd} {tail_on+4*dwell+50p} 0
+ {tail_on+6*dwell} 0 {tail_on+6*dwell+50p} {vdd})
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 pwl(0 0 {tail_on+4*dwell} 0 {tail_on+4*dwell+50p} {vdd})
rcode2 code2_drive code2 1k

xtail tail tail_en code0 code1 code2 vbt vdd vcc 0 qvco_tail

.options method=trap

.control
set num_threads=1
let tail_on = 60e-9
let dwell = 40e-9
let kick = 25.6e-9
let tstop = tail_on + 9 * dwell
tran 20p $&tstop 0 20p
let itail = (v(col) - v(tail)) / 10

* vbt settled to 0.5 % after the supply ramp, with the tail off
let tquiet = tail_on - 1e-9
meas tran vbt_quiet find v(vbt) at=$&tquiet
let band = abs(v(vbt) - vbt_quiet) / vbt_quiet - 0.005
meas tran tready when band=0 cross=last from=1e-9 to=$&tquiet
let ready = tready * 1e9
echo vbt_ready_ns = $&ready

* current at the end of each code's window, its settling to 1 % and the dip on vbt
let code = 0
let settle_worst = 0
let dip_worst = 0
while code < 8
  let tstart = tail_on + code * dwell
  let tread = tstart + dwell - 1e-9
  meas tran iread find itail at=$&tread
  let inow = iread * 1e3
  let ratio = 0
  if code > 0
    let ratio = iread / iprev
  end
  let tbefore = tstart - 0.1e-9
  let tafter = tstart + 10e-9
  meas tran vbt_before find v(vbt) at=$&tbefore
  meas tran vbt_low min v(vbt) from=$&tstart to=$&tafter
  let dip = (vbt_before - vbt_low) * 1e3
  if dip > dip_worst
    let dip_worst = dip
  end
  let band = abs(itail - iread) / iread - 0.01
  meas tran tband when band=0 cross=last from=$&tstart to=$&tread
  let settle = (tband - tstart) * 1e9
  if code > 0
    if settle > settle_worst
      let settle_worst = settle
    end
  end
  if code = 0
    let settle_enable = settle
  end
  echo tail_ma_code$&code = $&inow
  if code > 0
    echo tail_step_code$&code = $&ratio
  end
  let iprev = iread
  let code = code + 1
end
echo tail_settle_enable_ns = $&settle_enable
echo tail_settle_step_ns = $&settle_worst
echo tail_vbt_dip_mv = $&dip_worst

* kicked off for two logic cycles, then back on at code 7
let toff = tail_on + 8 * dwell
let tlow = toff + kick - 1e-9
let tback = toff + kick
let tend = tstop - 1e-9
meas tran ioff find itail at=$&tlow
meas tran iback find itail at=$&tend
let ioff_ua = ioff * 1e6
let iback_ma = iback * 1e3
let band = abs(itail - iback) / iback - 0.01
meas tran tkick when band=0 cross=last from=$&tback to=$&tend
let settle_kick = (tkick - tback) * 1e9
echo tail_off_ua = $&ioff_ua
echo tail_back_ma = $&iback_ma
echo tail_settle_kick_ns = $&settle_kick
meas tran vbt_on find v(vbt) at=$&tread
echo vbt_v = $&vbt_on
.endc
.end
