grove-quadra pump output noise with both sources on

* control voltage at lock and trim bits (set by noise_budget.py)
.param v_lock=0.55 trim0_level=1 trim1_level=0

.include header.spice
.include netlist.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias and pump reference
xbias iref vbt vdd vcc 0 bias

* Up and down both asserted, as during the reset pulse, enabled, preset off, through 1 kOhm
vup up_drive 0 {vdd}
rup up_drive up 1k
vupb upb_drive 0 0
rupb upb_drive upb 1k
vdn dn_drive 0 {vdd}
rdn dn_drive dn 1k
vdnb dnb_drive 0 0
rdnb dnb_drive dnb 1k
ven en_drive 0 {vdd}
ren en_drive cp_en 1k
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
vtrim0 trim0_drive 0 {trim0_level*vdd}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {trim1_level*vdd}
rtrim1 trim1_drive trim1 1k

* pump output held at the lock voltage, its short-circuit current read
xcp up upb dn dnb vcp cp_en preset 0 0 trim0 trim1 0 0 0 iref cp_ready vdd 0 cp
vhold hold 0 {v_lock} ac 1
vmeas hold vcp 0
hout out 0 vmeas 1

.control
set num_threads=1
op
let icp_net = i(vmeas)
echo pump_bias icp_net=$&icp_net
noise v(out) vhold dec 10 1e4 1e9
setplot previous
let points = length(frequency)
let k = 0
while k < points
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo pump_noise f=$&f s=$&s
  let k = k + 1
end
quit
.endc
.end
