Pump currents at each trim code for the loop model

.include header.spice
.include netlist.spice

* supplies, ramped in 0.3 ns
vvdd vdd 0 pwl(0 0 0.3n {vdd})
vvcc vcc 0 pwl(0 0 0.3n {vcc})

* static logic levels
xtie_hi high vdd 0 sg13g2_tiehi
xtie_lo low vdd 0 sg13g2_tielo

* Held pumps at vcp 0.55 V, one sourcing and one sinking, each on its own bias. The trim code comes
* through 1 kOhm and steps once the pumps are ready: 1 until 80 ns, then 0, 2 and 3 for 40 ns each.
* After a step the sink's replica loop rings with an 8 ns period for about 30 ns at ss_hot, so each
* code is read at the end of its slot. vcp is held through 7 ohm of rppd, so the pin moves by about 3 mV at the
* full current.
vtrim0 trim0_src 0 pwl(0 0 0.3n {vdd} 80n {vdd} 80.05n 0 160n 0 160.05n {vdd})
vtrim1 trim1_src 0 pwl(0 0 120n 0 120.05n {vdd})
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
xbias_u iref_u vbt_u vdd vcc 0 bias
xcp_u high low low high vcp_u high low low low trim0 trim1 low low low iref_u rdy_u vdd 0 cp
xr_u vcp_u am_u 0 rppd w=40u l=0.8u
vam_u am_u held 0
xbias_d iref_d vbt_d vdd vcc 0 bias
xcp_d low high high low vcp_d high low low low trim0 trim1 low low low iref_d rdy_d vdd 0 cp
xr_d vcp_d am_d 0 rppd w=40u l=0.8u
vam_d held am_d 0

* Output range: after the last code the held level rises to vdd and falls to 0 V, slow against the
* replica loop's 8 ns ring, and each pump's current is read against it
vheld held 0 pwl(0 0.55 200n 0.55 280n {vdd} 440n 0)

.options klu
.save v(vdd) i(vam_u) i(vam_d) v(rdy_d) v(xcp_d.vbn) v(held)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Nothing switches between the trim steps, so the step may grow to 100 ps
echo "model_trim: transient from the supply ramp, 200 ns of trim codes and 240 ns of output range"
tran 2p 440n 0 100p
wrdata trim.dat v(vdd) i(vam_u) i(vam_d) v(rdy_d) v(xcp_d.vbn)
wrdata range.dat v(held) i(vam_u) i(vam_d)
rusage trantime tranpoints
quit
.endc
.end
