grove-quadra oscillator tank noise

* band, control voltage and oscillation frequency (set by noise_budget.py)
* tail code (set by the bench's script where it runs one)
.param tail_code0=0 tail_code1=0 tail_code2=1
.param band0=0 band1=0 band2=1 vtune_level=0.55

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* band code through 1 kOhm, tail off
vband0 band0_drive 0 {band0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2*vdd}
rband2 band2_drive band2 1k
vtail_en tail_en_drive 0 0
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

* vtune held through 10 Ohm
vhold vtune_hold 0 {vtune_level}
rhold vtune_hold vtune 10

* bias, with a pmos diode in place of the pump reference input
xbias iref vbt vdd vcc 0 bias
xiref iref iref vdd vdd sg13_lv_pmos w=4u l=1u

* oscillator
xosc cki_p cki_n ckq_p ckq_n vtune band0 band1 band2 tail_en tail_code0 tail_code1 tail_code2
+ amp_low amp_high vbt vdd vcc 0 qvco_osc

* first divider on I and its twin on Q, the divider loaded by the 5 GHz stage
xdiv1 cki_p cki_n d1i_p d1i_n d1q_p d1q_n vbt vcc 0 cml_div2
xdum ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g

* input capacitance of the sequence flop, the gates and the second stage's loads
cw_cki_p cki_p 0 30f
cw_cki_n cki_n 0 30f
cw_ckq_p ckq_p 0 30f
cw_ckq_n ckq_n 0 30f
cw_d1i_p d1i_p 0 8f
cw_d1i_n d1i_n 0 8f
cw_d1q_p d1q_p 0 8f
cw_d1q_n d1q_n 0 8f
cw_d2i_p d2i_p 0 20f
cw_d2i_n d2i_n 0 20f
cw_d2q_p d2q_p 0 8f
cw_d2q_n d2q_n 0 8f

* Drive the tank differentially with a test current, so that the input-referred noise is the
* Norton current of everything on the tank but the switching core, which is off here.
itest xosc.ti_p xosc.ti_n dc 0 ac 1

.control
set num_threads=1
let f_osc = 10e9
let harmonic = 1
while harmonic < 6
  let f = harmonic * f_osc
  let f_next = 1.001 * f
  noise v(xosc.ti_p, xosc.ti_n) itest lin 2 $&f $&f_next
  setplot previous
  let s = inoise_spectrum[0]
  echo tank_noise harmonic=$&harmonic f=$&f s=$&s
  setplot const
  let harmonic = harmonic + 2
end
quit
.endc
.end
