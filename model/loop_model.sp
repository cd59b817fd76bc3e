* Behavioural PLL loop, phase step from lock

.param vdd=1.2 vcc=2.5
.param fref=312.5meg n=32 f0={fref*n} v0=0.55
.param kvco_scale=1 icp_scale=1 kvco={900meg*kvco_scale} icp={110u*icp_scale}
.param r1=1.35k c1=186p c2=4.8p r3=12.8k c3=0.6p
.param step=150p tdelay=1n trise=50p cycles=1200
.param phase0={1-(tdelay+trise/2+step)*fref}
.param tstop={cycles/fref}

.include loop_blocks.spice

* Supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* Reference with real edges
vref ref_src 0 pulse(0 {vdd} {tdelay} {trise} {trise} {0.5/fref-trise} {1/fref})
rref ref_src ref_pfd 50  ; reference source impedance
cref ref_pfd 0 5f  ; PFD input load

* Loop
xpfd ref_pfd fb up dn pfd_model params: vdd={vdd} treset=0.4n
xcp up dn vcp vdd 0 cp_model params: icp={icp} vlogic={vdd}
xlpf vcp vtune 0 lpf_model params: r1={r1} c1={c1} c2={c2} r3={r3} c3={c3} vinit={v0}
xvco vtune fb 0 vco_div_model params: f0={f0} kvco={kvco} v0={v0} n={n} phase0={phase0} vdd={vdd}

.ic v(vcp)={v0} v(vtune)={v0} v(xlpf.zero)={v0} v(xvco.dev)=0
.options method=trap interp
.tran 10p {tstop} 0 2p uic

.control
set num_threads=1
set wr_vecnames
option numdgt=12
run
wrdata loop.dat v(ref_pfd) v(fb) v(vtune) v(vcc) i(vvcc) v(vdd) i(vvdd)
rusage time
.endc
.end
