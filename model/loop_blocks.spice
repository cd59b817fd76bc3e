* Behavioural loop blocks

* Tri-state PFD
* The 0.4 ns reset pulse is the AND gate's rise delay, so both pump legs are on
* for at least 0.4 ns in every cycle as they are in the kit-flop PFD.
.subckt pfd_model ref fb up dn params: vdd=1.2 treset=0.4n
aref [ref fb] [dref dfb] sense
aup one dref zero rst dup nup flop
adn one dfb zero rst ddn ndn flop
arst [dup ddn] rst reset_gate
ahigh one pullup
alow zero pulldown
aout [dup ddn] [up dn] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay={treset} fall_delay=1p)
.model pullup d_pullup
.model pulldown d_pulldown
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends pfd_model

* Charge pump
* Up and down legs are exactly matched, so any static offset seen with this
* model comes from the PFD sampling and not from the pump.
.subckt cp_model up dn vcp vdd vss params: icp=110u vlogic=1.2
bup vdd vcp i={icp}*v(up)/{vlogic}
bdn vcp vss i={icp}*v(dn)/{vlogic}
.ends cp_model

* Third-order passive filter
.subckt lpf_model vcp vtune vss params: r1=1.35k c1=186p c2=4.8p r3=12.8k c3=0.6p vinit=0.55
r1 vcp zero {r1}  ; sets the stabilising zero with c1
c1 zero vss {c1} ic={vinit}  ; integrating cap, zero well below crossover
c2 vcp vss {c2} ic={vinit}  ; ripple pole above crossover
r3 vcp vtune {r3}  ; third pole with c3 at about 4x the bandwidth
c3 vtune vss {c3} ic={vinit}  ; third pole
.ends lpf_model

* VCO divided by N
* Keep the carrier phase in the time term and integrate only the deviation on
* node dev, in fb cycles (1 V a cycle). A node that grew to thousands of
* cycles would lose phase resolution to the relative tolerance.
* The varactor load on vtune is the banks' admittance at the lock point: the
* varactor channel seen through the gate feeds (rslow, cslow) beside what
* stays at high frequency (cvar). A sharpness of 28 gives fb a 40 ps 10-90 % edge, which
* then passes through the divider's output resistance.
.subckt vco_div_model vtune fb vss params: f0=10g kvco=900meg v0=0.55 n=32 phase0=0 vdd=1.2 sharpness=28
+ cvar=0 cslow=0 rslow=1 rout=200
bdev vss dev i={kvco/n}*(v(vtune)-{v0})
cdev dev vss 1 ic=0  ; 1 F makes dev read in cycles
bfb fb_drive vss v={vdd/2}*(1+tanh({sharpness}*sin(2*pi*({f0/n}*time+v(dev)+{phase0}))))
rfb fb_drive fb {rout}
cvar vtune vss {cvar}
rslow vtune load {rslow}
cslow load vss {cslow}
.ends vco_div_model
