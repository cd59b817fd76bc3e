grove-quadra settling run, behavioural oscillator and dividers

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/loop_blocks.spice

* oscillator fit and vtune load at the lock point
.param vpre=0.55 f0=10g kvco=900meg cvar=0.35p cslow=0.1p rslow=50k
.param fref=312.5meg n=32 tedge=40p lead=120p phase0=0.75
.param cycles=60 tquiet=60n ramp=0.3n tstep=2p tmax=10p

* timing
* fb rises at (k - phase0) fb periods while vtune is held. The first reference edge comes once the bias
* and pump have settled from the supply ramp, and leads an fb edge so that its reset clears the down flop
* that fb set while the reference was off. The loop closes half a reference period later.
.param tfb={n/f0} tref={1/fref}
.param tfirst={(floor(tquiet/tfb+phase0)+2-phase0)*tfb-lead-tedge/2}
.param tclose={tfirst+tref/2}
.param tstop={tclose+cycles*tref}

* loop blocks as wired in qpll_top, feedback divider behavioural
.subckt qpll_settle ref cp_en preset preset_sel0 preset_sel1 trim0 trim1 fb in_window vctrl_low vctrl_high cp_ready vtune vdd vcc vss
+ params: f0=10g kvco=900meg v0=0.55 phase0=0 cvar=0 cslow=0 rslow=1

* bias and pump reference
xbias iref vbt vdd vcc vss bias

* phase detector, pump, filter, window monitor
xpfd ref fb up upb dn dnb in_window vdd vss pfd
xcp up upb dn dnb vcp cp_en preset preset_sel0 preset_sel1 trim0 trim1
+ preset_low preset_mid preset_high iref cp_ready vdd vss cp
xlpf vcp vtune vss lpf
xmon vtune vctrl_low vctrl_high preset_low preset_mid preset_high vdd vss vtune_mon

* oscillator and divider by 32 with the banks' load on vtune
xvco vtune fb vss vco_div_model params: f0={f0} kvco={kvco} v0={v0} n={n} phase0={phase0} vdd={vdd}
+ cvar={cvar} cslow={cslow} rslow={rslow}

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
vtrim0 trim0_drive 0 pwl(0 0 {ramp} {vdd})
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vcp_en cp_en_drive 0 pwl(0 0 {tclose} 0 {tclose+100p} {vdd})
rcp_en cp_en_drive cp_en 1k

* sequencer input on the pump's ready flag
cready cp_ready 0 2f

* loop
xtop ref_pfd cp_en preset preset_sel0 preset_sel1 trim0 trim1 fb in_window vctrl_low vctrl_high cp_ready vtune vdd vcc 0 qpll_settle
+ params: f0={f0} kvco={kvco} v0={vpre} phase0={phase0} cvar={cvar} cslow={cslow} rslow={rslow}

* vtune held at the preset through 10 Ohm, opened as the pump is enabled
vhold vtune_hold 0 {vpre}
shold vtune_hold vtune hold_on 0 hold
vhold_on hold_on 0 pwl(0 1 {tclose} 1 {tclose+100p} 0)
.model hold sw(vt=0.5 vh=0.1 ron=10 roff=1e15)

* filter preset
.options method=trap klu
.tran {tstep} {tstop} 0 {tmax} uic

.control
set num_threads=1
set wr_vecnames
option numdgt=12
save v(ref_pfd) v(fb) v(vtune) v(vdd) v(cp_ready)
run
wrdata loop.dat v(ref_pfd) v(fb) v(vtune) v(vdd) v(cp_ready)
quit
.endc
.end
