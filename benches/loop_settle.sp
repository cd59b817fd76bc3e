grove-quadra settling run, behavioural oscillator and dividers

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/loop_blocks.spice

* oscillator fit and vtune load at the lock point, pump trim
* The oscillator follows vtune, or the varactors' own voltage where follow is 1.
.param vpre=0.55 f0=10g kvco=900meg cvar=0.35p cslow=0.1p rslow=50k follow=0
.param trim0=1 trim1=0
.param fref=312.5meg n=32 tedge=40p lead=120p phase0=0.75
.param tquiet=60n ramp=0.3n tstep=2p tmax=10p

* Run length: exactly cycles closed cycles by default, or from least cycles on until every error of
* the last two windows lies within agree of the one a window earlier, failing at cycles
.param cycles=60 least={cycles} window=8 agree=1

* timing
* fb rises at (k - phase0) fb periods while vtune is held. The first reference edge comes once the bias
* and pump have settled from the supply ramp, and leads an fb edge so that its reset clears the down flop
* that fb set while the reference was off. The loop closes half a reference period later.
.param tfb={n/f0} tref={1/fref}
.param tfirst={(floor(tquiet/tfb+phase0)+2-phase0)*tfb-lead-tedge/2}
.param tclose={tfirst+tref/2}
.param tlimit={tclose+(cycles+0.75)*tref}

* Oscillator and divider by 32
* The varactors' channels sit on vtune and their gates behind the feed resistors, so a fast vtune
* step reaches them only in the cvar share, and the rest follows through the feeds' RC. Their
* voltage is the capacitance-weighted mean of vtune and the series node.
.subckt vco_varactor_model vtune fb vss params: f0=10g kvco=900meg v0=0.55 n=32 phase0=0 vdd=1.2 sharpness=28
+ cvar=0 cslow=0 rslow=1 rout=200 follow=0
bdev vss dev i={kvco/n}*({follow}*({cvar}*v(vtune)+{cslow}*v(load))/({cvar}+{cslow})+(1-{follow})*v(vtune)-{v0})
cdev dev vss 1 ic=0
bfb fb_drive vss v={vdd/2}*(1+tanh({sharpness}*sin(2*pi*({f0/n}*time+v(dev)+{phase0}))))
rfb fb_drive fb {rout}
cvar vtune vss {cvar}
rslow vtune load {rslow}
cslow load vss {cslow}
.ends vco_varactor_model

* loop blocks as wired in qpll_top, feedback divider behavioural
.subckt qpll_settle ref cp_en preset preset_sel0 preset_sel1 trim0 trim1 fb in_window vctrl_low vctrl_high cp_ready vtune vdd vcc vss
+ params: f0=10g kvco=900meg v0=0.55 phase0=0 cvar=0 cslow=0 rslow=1 follow=0

* bias and pump reference
xbias iref vbt vdd vcc vss bias

* phase detector, pump, filter, window monitor
xpfd ref fb up upb dn dnb in_window vdd vss pfd
xcp up upb dn dnb vcp cp_en preset preset_sel0 preset_sel1 trim0 trim1
+ preset_low preset_mid preset_high iref cp_ready vdd vss cp
xlpf vcp vtune vss lpf
xmon vtune vctrl_low vctrl_high preset_low preset_mid preset_high vdd vss vtune_mon

* oscillator and divider by 32 with the banks' load on vtune
xvco vtune fb vss vco_varactor_model params: f0={f0} kvco={kvco} v0={v0} n={n} phase0={phase0} vdd={vdd}
+ cvar={cvar} cslow={cslow} rslow={rslow} follow={follow}

* base current of the tail cells, dividers and pre-buffers on vbt
xr_base vbt vss vss rppd w=1u l=19.9u

* wire estimates between blocks
cw_fb fb vss 10f
cw_up up vss 5f
cw_dn dn vss 5f
cw_vcp vcp vss 20f
cw_vtune vtune vss 20f
cw_preset_low preset_low vss 20f
cw_preset_mid preset_mid vss 20f
cw_preset_high preset_high vss 20f
cw_vbt vbt vss 50f
.ends qpll_settle

* supplies ramped from zero
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})

* reference generator, 50 Ohm source
vref ref_source 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_source ref_pfd 50

* sequencer outputs, 1 kOhm drive
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
vpreset_sel preset_sel_drive 0 0
rpreset_sel0 preset_sel_drive preset_sel0 1k
rpreset_sel1 preset_sel_drive preset_sel1 1k
vtrim0 trim0_drive 0 pwl(0 0 {ramp} {trim0*vdd})
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 pwl(0 0 {ramp} {trim1*vdd})
rtrim1 trim1_drive trim1 1k
vcp_en cp_en_drive 0 pwl(0 0 {tclose} 0 {tclose+100p} {vdd})
rcp_en cp_en_drive cp_en 1k

* sequencer input on the pump's ready flag
cready cp_ready 0 2f

* loop
xtop ref_pfd cp_en preset preset_sel0 preset_sel1 trim0 trim1 fb in_window vctrl_low vctrl_high cp_ready vtune vdd vcc 0 qpll_settle
+ params: f0={f0} kvco={kvco} v0={vpre} phase0={phase0} cvar={cvar} cslow={cslow} rslow={rslow} follow={follow}

* vtune held at the preset through 10 Ohm, opened as the pump is enabled
vhold vtune_hold 0 {vpre}
shold vtune_hold vtune hold_on 0 hold
vhold_on hold_on 0 pwl(0 1 {tclose} 1 {tclose+100p} 0)
.model hold sw(vt=0.5 vh=0.1 ron=10 roff=1e15)

* run values that the control block reads back
vfirst_value first_value 0 {tfirst}
rfirst_value first_value 0 1k
vperiod_value period_value 0 {tref}
rperiod_value period_value 0 1k
vlimit_value limit_value 0 {cycles}
rlimit_value limit_value 0 1k
vleast_value least_value 0 {least}
rleast_value least_value 0 1k
vwindow_value window_value 0 {window}
rwindow_value window_value 0 1k
vagree_value agree_value 0 {agree}
ragree_value agree_value 0 1k
vhalf_value half_value 0 {vdd/2}
rhalf_value half_value 0 1k

* filter preset
.options method=trap klu
.tran {tstep} {tlimit} 0 {tmax} uic

.control
set num_threads=1
set wr_vecnames
option numdgt=12
save v(ref_pfd) v(fb) v(vtune) v(vdd) v(cp_ready)
let first = @vfirst_value[dc]
let period = @vperiod_value[dc]
let limit = @vlimit_value[dc]
let least = @vleast_value[dc]
let window = @vwindow_value[dc]
let agree = @vagree_value[dc]
let half = @vhalf_value[dc]
let errors = vector(limit + 1) * 0

* Run a reference cycle at a time until the last three windows agree
* Each closed cycle's fb edge is paired with its reference edge, the nearest within half a period.
* The run stops once every error of the last two windows lies within agree of the one a window
* earlier, or fails at the cycle limit. Two windows alone agree across the top of a rounded peak.
* A lobe that decays by less than agree a window still stops the run on its peak, which is then
* the figure. The figures are read again from the written data.
let cycle = 0
let settled = 0
let moved = 1
stop when time > $&first
run
while cycle < limit
  let cycle = cycle + 1
  let edge_index = cycle + 1
  let t_next = first + (cycle + 0.55) * period
  delete all
  stop when time > $&t_next
  resume
  let t_ref = -1
  let t_fb = -1
  meas tran t_ref when v(ref_pfd)=$&half rise=$&edge_index
  let t_from = t_ref - period / 2
  meas tran t_fb when v(fb)=$&half rise=1 from=$&t_from
  if t_ref < 0
    echo "loop_settle: error: no reference edge in cycle $&cycle"
    quit
  end
  if t_fb < 0
    echo "loop_settle: error: no fb edge in cycle $&cycle"
    quit
  end
  let errors[cycle] = t_fb - t_ref
  let compared = 0
  if cycle >= least
    if cycle >= 3 * window
      let compared = 1
    end
  end
  if compared > 0
    let moved = 0
    let index = cycle - 2 * window + 1
    while index <= cycle
      let step = abs(errors[index] - errors[index - window])
      if step > moved
        let moved = step
      end
      let index = index + 1
    end
    if moved <= agree
      let settled = 1
      break
    end
  end
end
print cycle settled moved
wrdata loop.dat v(ref_pfd) v(fb) v(vtune) v(vdd) v(cp_ready)
quit
.endc
.end
