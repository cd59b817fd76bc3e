grove-quadra transistor loop

* preset, start error, run length and thermal presets (set by loop_run.py)
* tail code (set by the bench's script where it runs one)
.param tail_code0=0 tail_code1=0 tail_code2=1
.param band0=0 band1=0 band2=1 trim0=1 trim1=0 vpre=0.55
.param tail_on=60n quiet=72n start_error=120p cycles=40
.param refine=0 trefine=56n tsecond=66n kvco=1.2e9
.param t_core=12.75 t_tail=1.9
.param tstop={quiet+(cycles+2.5)*3.2n}

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice
.include blocks/qpll_top.spice

* supplies ramped from zero
vvcc vcc 0 pwl(0 0 0.3n {vcc})
vvdd vdd 0 pwl(0 0 0.3n {vdd})

* Bench values that the control block reads back
vlevel level_value 0 {vdd}
rlevel level_value 0 1k
vquiet quiet_value 0 {quiet}
rquiet quiet_value 0 1k
vstart start_value 0 {start_error}
rstart start_value 0 1k
vrefine refine_value 0 {refine}
rrefine refine_value 0 1k
vtrefine trefine_value 0 {trefine}
rtrefine trefine_value 0 1k
vtsecond tsecond_value 0 {tsecond}
rtsecond tsecond_value 0 1k
vkvco kvco_value 0 {kvco}
rkvco kvco_value 0 1k
vtail_on tail_on_value 0 {tail_on}
rtail_on tail_on_value 0 1k

* reference generator, 50 Ohm source, parked low until the control block places it
vref ref_source 0 pulse(0 {vdd} 1 40p 40p 1.56n 3.2n)
rref ref_source ref_pfd 50

* Sequencer outputs at the values it holds in lock (band, trim, gate enabled, no preset), driven
* through 1 kOhm. The tail turns on once the bias block's vbt has settled from the ramp, and the
* pump stays disabled until the control block closes the loop.
vband0 band0_drive 0 {band0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2*vdd}
rband2 band2_drive band2 1k
vtrim0 trim0_drive 0 {trim0*vdd}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {trim1*vdd}
rtrim1 trim1_drive trim1 1k
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
vpreset_sel preset_sel_drive 0 0
rpreset_sel0 preset_sel_drive preset_sel0 1k
rpreset_sel1 preset_sel_drive preset_sel1 1k
vgate_en gate_en_drive 0 {vdd}
rgate_en gate_en_drive gate_en 1k
vtail_en tail_en_drive 0 pwl(0 0 {tail_on} 0 {tail_on+100p} {vdd})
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
vcp_en cp_en_drive 0 pulse(0 {vdd} 1 100p 100p 1 2)
rcp_en cp_en_drive cp_en 1k

* PLL
xtop ref_pfd band0 band1 band2 cp_en preset preset_sel0 preset_sel1 trim0 trim1 tail_en
+ tail_code0 tail_code1 tail_code2 amp_low amp_high gate_en
+ out_i out_ib out_q out_qb fb fb_j0 fb_j1 fb_j2 fb_j3 in_window vctrl_low vctrl_high i_leads cp_ready
+ vtune vdd vcc 0 qpll_top

* sequencer input on the pump's ready flag
cready cp_ready 0 2f

* serializer input, 40 fF a side
cload_i out_i 0 40f
cload_ib out_ib 0 40f
cload_q out_q 0 40f
cload_qb out_qb 0 40f

* Hold vtune and the filter's integrator at the preset until the loop closes. At t = 0 the supplies
* are at zero, and the pump's junctions to them would pull vcp about 120 mV below vtune in the
* operating point. C1 would keep that through its 234 ns time constant and take vtune down with it
* when the hold opens, so C1 is held too and every filter node starts at the preset.
vhold vtune_hold 0 {vpre}
rhold vtune_hold vtune 10
rhold_c1 vtune_hold xtop.xlpf.zero 10
.ic v(xtop.vcp)={vpre} v(xtop.xlpf.zero)={vpre} v(vtune)={vpre}

* Hold the core and tail HBTs at their oscillating temperature rise until the tail turns on. Each
* heater feeds the steady-state power into its device's thermal node (rth 3.26 kK/W at Nx=4, times
* (4/Nx)^0.9). The tail turns on once the bias has settled from the supply ramp.
.param p_core={t_core/(3.26e3*2**0.9)} p_tail4={t_tail/3.26e3} p_tail3={t_tail/(3.26e3*1.333**0.9)}
+ p_tail2={t_tail/(3.26e3*2**0.9)} p_tail1={t_tail/(3.26e3*4**0.9)}
iheat_ip 0 xtop.xclk.xosc.xcore.xpi.xqp.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_in 0 xtop.xclk.xosc.xcore.xpi.xqn.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_qp 0 xtop.xclk.xosc.xcore.xpq.xqp.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_qn 0 xtop.xclk.xosc.xcore.xpq.xqn.t pwl(0 {p_core} {tail_on} {p_core} {tail_on+100p} 0)
iheat_0a 0 xtop.xclk.xosc.xtail.xq0a.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_0b 0 xtop.xclk.xosc.xtail.xq0b.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_0c 0 xtop.xclk.xosc.xtail.xq0c.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_1 0 xtop.xclk.xosc.xtail.xq1.t pwl(0 {p_tail2} {tail_on} {p_tail2} {tail_on+100p} 0)
iheat_2 0 xtop.xclk.xosc.xtail.xq2.t pwl(0 {p_tail2} {tail_on} {p_tail2} {tail_on+100p} 0)
iheat_3 0 xtop.xclk.xosc.xtail.xq3.t pwl(0 {p_tail3} {tail_on} {p_tail3} {tail_on+100p} 0)
iheat_4 0 xtop.xclk.xosc.xtail.xq4.t pwl(0 {p_tail3} {tail_on} {p_tail3} {tail_on+100p} 0)
iheat_5 0 xtop.xclk.xosc.xtail.xq5.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_6a 0 xtop.xclk.xosc.xtail.xq6a.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_6b 0 xtop.xclk.xosc.xtail.xq6b.t pwl(0 {p_tail1} {tail_on} {p_tail1} {tail_on+100p} 0)
iheat_7a 0 xtop.xclk.xosc.xtail.xq7a.t pwl(0 {p_tail4} {tail_on} {p_tail4} {tail_on+100p} 0)
iheat_7b 0 xtop.xclk.xosc.xtail.xq7b.t pwl(0 {p_tail2} {tail_on} {p_tail2} {tail_on+100p} 0)

* Let the step reach its 2 ps limit, 50 steps a 10 GHz cycle. At the default trtol the
* truncation estimate holds the step near 1.4 ps at tt and 1 ps at ff_cold, which doubles the run
* time at ff_cold and moves the calibration frequencies by 2 to 5 MHz.
* Nothing oscillates before the tail turns on, so the supply ramp and the bias settling run on
* Gear's rule in steps of up to 40 ps, and the trapezoidal rule with the 2 ps bound (step_bound)
* takes over 1 ns before the tail turns on. In the startup deck at tt the trapezoidal rule alone in
* steps of 10 to 40 ps failed to converge on the bias block's start.
.param tfine={tail_on-1n}
vtfine tfine_value 0 {tfine}
rtfine tfine_value 0 1k
nstep 0 step_fine
.model step_fine step_bound tfrom={tfine} step=2p
.options method=gear klu trtol=25
.tran 2p {tstop} 0 40p

.control
set num_threads=1
set wr_vecnames
save v(ref_pfd) v(fb) v(vtune) v(vcc) i(vvcc) v(vdd) i(vvdd) v(xtop.vbt)
+ v(xtop.vcp) v(xtop.up) v(xtop.dn) v(xtop.xclk.cki_p) v(xtop.xclk.cki_n) v(cp_ready)
let quiet = @vquiet[dc]
let start_error = @vstart[dc]
let level = @vlevel[dc]
let refine = @vrefine[dc]
let trefine = @vtrefine[dc]
let tsecond = @vtsecond[dc]
let kvco = @vkvco[dc]
let vpre = @vhold[dc]
let tail_on = @vtail_on[dc]
let half = level / 2
let fb_last = -1
let fb_prev = -1

* Correct the preset on the running oscillator, twice
* The oscillator keeps drifting by some MHz for about 30 ns after the tail turns on, and the
* calibration's gain is a secant over 0.2 V, so one correction can leave about 1 MHz. The second
* reading takes the local gain over the first move and also reads the drift over the 32 cycles
* before it, and aims at the frequency that the drift reaches by the middle of the start reading,
* about 6.5 ns later. The drift is not taken out of the gain, because at tt most of it was the
* first move's own share still settling behind the gate feeds, which took the gain down to
* 1.05 GHz/V for 1.30. A first move under 2 mV keeps the calibration's gain, because the readings'
* own error would swamp the slope.
* The ramp and the bias settling on Gear's rule, then the trapezoidal rule for the oscillator
let tfine = @vtfine[dc]
stop when time > $&tfine
run
option method=trap
delete all
if refine > 0
  stop when time > $&trefine
  resume
  let tank_check = v(xtop.xclk.cki_p) - v(xtop.xclk.cki_n)
  let tfrom = trefine - 3.5n
  let tk_first = -1
  let tk_last = -1
  meas tran tk_first when tank_check=0 rise=1 from=$&tfrom
  meas tran tk_last when tank_check=0 rise=33 from=$&tfrom
  if tk_first < 0
    echo "loop_main: error: oscillator not running at the preset check"
    quit
  end
  let f_held = 32 / (tk_last - tk_first)
  let vpre_first = vpre + (10e9 - f_held) / kvco
  print f_held vpre vpre_first
  if abs(vpre_first - vpre) > 0.05
    echo "loop_main: error: preset correction over 50 mV"
    quit
  end
  alter @vhold[dc] = $&vpre_first
  delete all
  stop when time > $&tsecond
  resume

  let tank_second = v(xtop.xclk.cki_p) - v(xtop.xclk.cki_n)
  let tfrom = tsecond - 6.7n
  let tk_first = -1
  let tk_mid = -1
  let tk_last = -1
  meas tran tk_first when tank_second=0 rise=1 from=$&tfrom
  meas tran tk_mid when tank_second=0 rise=33 from=$&tfrom
  meas tran tk_last when tank_second=0 rise=65 from=$&tfrom
  if tk_first < 0
    echo "loop_main: error: oscillator not running at the second preset check"
    quit
  end
  let f_second = 32 / (tk_last - tk_mid)
  let f_drift = (f_second - 32 / (tk_mid - tk_first)) / ((tk_last - tk_first) / 2)
  let kvco_local = kvco
  if abs(vpre_first - vpre) > 2m
    let kvco_local = (f_second - f_held) / (vpre_first - vpre)
  end
  if kvco_local < kvco / 3
    echo "loop_main: error: local gain below a third of the calibration's"
    quit
  end
  if kvco_local > kvco * 3
    echo "loop_main: error: local gain over three times the calibration's"
    quit
  end
  let f_aim = f_second + f_drift * 6.5n
  let vpre_refined = vpre_first + (10e9 - f_aim) / kvco_local
  print f_second f_drift kvco_local f_aim vpre_refined
  if abs(vpre_refined - vpre) > 0.05
    echo "loop_main: error: preset correction over 50 mV"
    quit
  end
  alter @vhold[dc] = $&vpre_refined
  delete all
  stop when time > $&quiet
  resume
else
  stop when time > $&quiet
  resume
end

* Measure the fb period on the running divider
meas tran fb_last when v(fb)=$&half rise=last
let fb_end = fb_last - 1n
meas tran fb_prev when v(fb)=$&half rise=last to=$&fb_end
let fb_period = fb_last - fb_prev
print fb_last fb_prev fb_period
if fb_prev < 0
  echo "loop_main: error: fb period not measured"
  quit
end
if fb_period < 2.88n
  echo "loop_main: error: fb period out of range"
  quit
end
if fb_period > 3.52n
  echo "loop_main: error: fb period out of range"
  quit
end

* Close the loop only on a ready pump, as the sequencer does
let ready_level = 0
meas tran ready_level find v(cp_ready) at=$&fb_last
if ready_level < half
  echo "loop_main: error: the pump is not ready"
  quit
end

* Report when the pump came ready and how far vbt moved before the tail turned on
let t_ready = -1
meas tran t_ready when v(cp_ready)=$&half rise=1
let tail_before = tail_on - 10n
meas tran vbt_on find v(xtop.vbt) at=$&tail_on
meas tran vbt_before find v(xtop.vbt) at=$&tail_before
let vbt_drift = vbt_on - vbt_before
print t_ready vbt_on vbt_drift

* Place the reference behind the fb edge after next by the start error. The PFD holds dn from the
* fb edges that came without a reference, so the first reference edge resets it and every later
* pair reads fb ahead by the start error. The hold opens and the pump starts together, 0.6 ns
* after that first reset.
let ref_delay = fb_last + 2 * fb_period + start_error - 20p
let enable_delay = ref_delay + 0.6n
print ref_delay enable_delay
alter @vref[pulse] = [ 0 $&level $&ref_delay 40p 40p 1.56n 3.2n ]
alter @vcp_en[pulse] = [ 0 $&level $&enable_delay 100p 100p 1 2 ]
delete all
stop when time > $&enable_delay
resume

* Read the oscillator that the loop starts from, over the 32 cycles before the close
let tank_start = v(xtop.xclk.cki_p) - v(xtop.xclk.cki_n)
let tfrom = enable_delay - 3.5n
let tk_first = -1
let tk_last = -1
meas tran tk_first when tank_start=0 rise=1 from=$&tfrom
meas tran tk_last when tank_start=0 rise=33 from=$&tfrom
if tk_first < 0
  echo "loop_main: error: oscillator not running at the close"
  quit
end
let f_start = 32 / (tk_last - tk_first)
print f_start
alter @rhold[resistance] = 1e15
alter @rhold_c1[resistance] = 1e15
delete all
resume
rusage trantime tranpoints traniter
wrdata loop.dat v(ref_pfd) v(fb) v(vtune) v(vcc) i(vvcc) v(vdd) i(vvdd)
let tank = v(xtop.xclk.cki_p) - v(xtop.xclk.cki_n)
wrdata probe.dat tank v(xtop.vcp) v(xtop.up) v(xtop.dn)
quit
.endc
.end
