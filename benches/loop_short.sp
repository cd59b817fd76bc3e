grove-quadra transistor loop started in lock

* codes, preset, trim readings, step, run length and thermal presets (set by loop_run.py)
.param tail_code0=0 tail_code1=0 tail_code2=1
.param band0=0 band1=0 band2=1 trim0=1 trim1=0 vpre=0.55
.param tail_on=60n read_after=24n read_wait=14n read_window=3.5n reads=5 waits=8
.param kvco=1.2e9 probe=15m tolerance=1meg drift=0.3meg
.param start_error=25p cycles=10
.param t_core=12.75 t_tail=1.9
.param tstop={tail_on+read_after+reads*(read_wait+waits*read_window)+(cycles+6)*3.2n}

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
vstart start_value 0 {start_error}
rstart start_value 0 1k
vcycles cycles_value 0 {cycles}
rcycles cycles_value 0 1k
vkvco kvco_value 0 {kvco}
rkvco kvco_value 0 1k
vtail_on tail_on_value 0 {tail_on}
rtail_on tail_on_value 0 1k
vread_after read_after_value 0 {read_after}
rread_after read_after_value 0 1k
vread_wait read_wait_value 0 {read_wait}
rread_wait read_wait_value 0 1k
vread_window read_window_value 0 {read_window}
rread_window read_window_value 0 1k
vreads reads_value 0 {reads}
rreads reads_value 0 1k
vwaits waits_value 0 {waits}
rwaits waits_value 0 1k
vprobe probe_value 0 {probe}
rprobe probe_value 0 1k
vtolerance tolerance_value 0 {tolerance}
rtolerance tolerance_value 0 1k
vdrift drift_value 0 {drift}
rdrift drift_value 0 1k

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
.options method=trap klu trtol=25
.tran 2p {tstop} 0 2p

.control
set num_threads=1
set wr_vecnames
save v(ref_pfd) v(fb) v(vtune) v(vcc) i(vvcc) v(vdd) i(vvdd) v(xtop.vbt)
+ v(xtop.vcp) v(xtop.up) v(xtop.dn) v(xtop.xclk.cki_p) v(xtop.xclk.cki_n) v(cp_ready)
let start_error = @vstart[dc]
let cycles = @vcycles[dc]
let level = @vlevel[dc]
let kvco = @vkvco[dc]
let tail_on = @vtail_on[dc]
let read_wait = @vread_wait[dc]
let read_window = @vread_window[dc]
let reads = @vreads[dc]
let waits_allowed = @vwaits[dc]
let probe = @vprobe[dc]
let tolerance = @vtolerance[dc]
let drift = @vdrift[dc]
let half = level / 2
let fb_last = -1
let fb_prev = -1

* Trim vtune on the running oscillator
* Each reading takes the mean frequency of two consecutive windows at the end of a hold and must
* find them within drift of each other, or it waits another window, up to waits windows a reading.
* At ff_cold the first reading waited four windows and the probe two, so a budget shared by the
* readings ran out. The windows are read as spans between two crossings, because a crossing's own
* time keeps only 7 digits (0.1 ps, 0.3 MHz). The first hold is the calibration's preset. The
* second steps past the calibration's estimate by probe, so that the two points straddle the lock
* point, and every later one follows the secant of the last two points. The run closes once a
* reading after the probe lies within tolerance of 10 GHz. The held points are printed, because the
* settling run fits its oscillator on them.
let v_now = @vhold[dc]
let t_read = tail_on + @vread_after[dc]
let v_last = -1
let f_last = -1
let reading = 0
let waits = 0
let trimmed = 0
let started = 0
while reading < reads
  delete all
  stop when time > $&t_read
  if started = 0
    run
    let started = 1
  else
    resume
  end
  let tank_check = v(xtop.xclk.cki_p) - v(xtop.xclk.cki_n)
  let t_early = t_read - 2 * read_window
  let t_late = t_read - read_window
  let span_early = -1
  let span_late = -1
  let tk_end = -1
  meas tran span_early trig tank_check val=0 td=$&t_early rise=1 targ tank_check val=0 td=$&t_early rise=33
  meas tran span_late trig tank_check val=0 td=$&t_late rise=1 targ tank_check val=0 td=$&t_late rise=33
  meas tran tk_end when tank_check=0 rise=33 from=$&t_late
  if span_late <= 0
    echo "loop_short: error: oscillator not running at the trim reading"
    quit
  end
  if tk_end > t_read
    echo "loop_short: error: the trim reading window is shorter than 32 oscillator cycles"
    quit
  end
  let f_early = 32 / span_early
  let f_now = 32 / span_late
  let offset_khz = (f_now - 10e9) / 1e3
  let drift_khz = (f_now - f_early) / 1e3
  echo "trim_reading $&reading $&v_now $&offset_khz $&drift_khz"
  if abs(f_now - f_early) > drift
    let waits = waits + 1
    if waits > waits_allowed
      echo "loop_short: error: the oscillator has not settled at the trim readings"
      quit
    end
    let t_read = t_read + read_window
  else
    echo "trim_point $&v_now $&offset_khz"
    let waits = 0
    if reading > 0
      if abs(f_now - 10e9) <= tolerance
        let trimmed = 1
        break
      end
      let k_local = (f_now - f_last) / (v_now - v_last)
      if k_local <= 0
        echo "loop_short: error: the trim readings tune the wrong way"
        quit
      end
      let v_next = v_now + (10e9 - f_now) / k_local
    else
      let v_next = v_now + (10e9 - f_now) / kvco
      if v_next >= v_now
        let v_next = v_next + probe
      else
        let v_next = v_next - probe
      end
    end
    let v_last = v_now
    let f_last = f_now
    let v_now = v_next
    let reading = reading + 1
    alter @vhold[dc] = $&v_now
    let t_read = t_read + read_wait
  end
end
if trimmed = 0
  echo "loop_short: error: vtune not trimmed to within the tolerance in the readings allowed"
  quit
end
let vtune_trimmed = v_now
let f_trimmed = f_now
let quiet = t_read
print vtune_trimmed f_trimmed offset_khz quiet
delete all

* Measure the fb period on the running divider
meas tran fb_last when v(fb)=$&half rise=last
let fb_end = fb_last - 1n
meas tran fb_prev when v(fb)=$&half rise=last to=$&fb_end
let fb_period = fb_last - fb_prev
print fb_last fb_prev fb_period
if fb_prev < 0
  echo "loop_short: error: fb period not measured"
  quit
end
if fb_period < 2.88n
  echo "loop_short: error: fb period out of range"
  quit
end
if fb_period > 3.52n
  echo "loop_short: error: fb period out of range"
  quit
end

* Close the loop only on a ready pump, as the sequencer does
let ready_level = 0
meas tran ready_level find v(cp_ready) at=$&fb_last
if ready_level < half
  echo "loop_short: error: the pump is not ready"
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

* Place the reference behind the fb edge after next by the deliberate step. The PFD holds dn from
* the fb edges that came without a reference, so the first reference edge resets it and every later
* pair reads fb ahead by the step. The hold opens and the pump starts together, 0.6 ns
* after that first reset.
let ref_delay = fb_last + 2 * fb_period + start_error - 20p
let enable_delay = ref_delay + 0.6n
print ref_delay enable_delay
alter @vref[pulse] = [ 0 $&level $&ref_delay 40p 40p 1.56n 3.2n ]
alter @vcp_en[pulse] = [ 0 $&level $&enable_delay 100p 100p 1 2 ]
delete all
stop when time > $&enable_delay
resume
alter @rhold[resistance] = 1e15
alter @rhold_c1[resistance] = 1e15
let t_end = quiet + (cycles + 2.5) * 3.2n
print t_end
delete all
stop when time > $&t_end
resume
rusage trantime tranpoints
wrdata loop.dat v(ref_pfd) v(fb) v(vtune) v(vcc) i(vvcc) v(vdd) i(vvdd)
let tank = v(xtop.xclk.cki_p) - v(xtop.xclk.cki_n)
wrdata probe.dat tank v(xtop.vcp) v(xtop.up) v(xtop.dn)
quit
.endc
.end
