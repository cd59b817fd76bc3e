grove-quadra tail current noise

* tail node voltage, mean over the cycle, and tail code (set by noise_budget.py)
.param v_tail=1.0
.param tail_code0=0 tail_code1=0 tail_code2=1

.include header.spice
.include netlist.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* bias, with a pmos diode in place of the pump reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* Tail block alone, its current read at the mean tail voltage
xtail tail tail_en tail_code0 tail_code1 tail_code2 vbt vdd vcc 0 qvco_tail
vtail_code0 tail_code0 0 {tail_code0*vdd}
vtail_code1 tail_code1 0 {tail_code1*vdd}
vtail_code2 tail_code2 0 {tail_code2*vdd}
vtail_en tail_en_drive 0 {vdd}
rtail_en tail_en_drive tail_en 1k
vhold hold 0 {v_tail} ac 1
vmeas hold tail 0
hout out 0 vmeas 1

.control
set num_threads=1
op
let itail = i(vmeas)
echo tail_bias itail=$&itail
noise v(out) vhold dec 4 1e4 1e10
setplot previous
let points = length(frequency)
let k = 0
while k < points
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo tail_noise f=$&f s=$&s
  let k = k + 1
end
quit
.endc
.end
