* Output park gate

.subckt out_gate ckp ckn en op on vbt vdd vcc vss

* invert the enable
xinv enb en vdd vss sg13g2_inv_1

* translate the enable to CML
* Thick-oxide switches are used because each one sees the full vcc while it is off.
xrt_p1 vcc run_p vss rppd w=1u l=7.4u                     ; 2 kOhm for 250 mV at 125 uA
xrt_p2 run_p tdp vss rppd w=0.5u l=30.5u                  ; 16 kOhm sets 125 uA with the switch
xmt_p tdp enb vss vss sg13_hv_nmos w=6u l=0.45u           ; under 1.5 kOhm on at ss_hot with 1.14 V drive
xrt_n1 vcc run_n vss rppd w=1u l=7.4u
xrt_n2 run_n tdn vss rppd w=0.5u l=30.5u
xmt_n tdn en vss vss sg13_hv_nmos w=6u l=0.45u

* sampling latch, open while the clock is low
* This latch is placed ahead of the two retiming latches because the enable is asynchronous to the
* clock. It gives a sample taken near a clock edge a whole half period to resolve, which two latches
* alone did not (a released pulse of 37 % at ss_hot). It and the next latch run at 500 uA because
* faster regeneration narrows the window of late samples.
xq0_ck1 l0_track ckn l0_tail vss npn13G2 Nx=1             ; single devices, 500 uA regenerates fast
xq0_ck2 l0_hold ckp l0_tail vss npn13G2 Nx=1
xq0_d1 r0n run_p l0_track vss npn13G2 Nx=1
xq0_d2 r0p run_n l0_track vss npn13G2 Nx=1
xq0_h1 r0n r0p l0_hold vss npn13G2 Nx=1
xq0_h2 r0p r0n l0_hold vss npn13G2 Nx=1
xr0_p vcc r0p vss rppd w=2u l=3.6u                        ; 500 ohm for 250 mV swing
xr0_n vcc r0n vss rppd w=2u l=3.6u
xq0_tail l0_tail vbt l0_e vss npn13G2 Nx=2                ; two 250 uA units
xr0_tail l0_e vss vss rppd w=2u l=3.5u

* first retiming latch, open while the clock is high, same devices as the sampling latch
xq1_ck1 l1_track ckp l1_tail vss npn13G2 Nx=1
xq1_ck2 l1_hold ckn l1_tail vss npn13G2 Nx=1
xq1_d1 r1n r0p l1_track vss npn13G2 Nx=1
xq1_d2 r1p r0n l1_track vss npn13G2 Nx=1
xq1_h1 r1n r1p l1_hold vss npn13G2 Nx=1
xq1_h2 r1p r1n l1_hold vss npn13G2 Nx=1
xr1_p vcc r1p vss rppd w=2u l=3.6u
xr1_n vcc r1n vss rppd w=2u l=3.6u
xq1_tail l1_tail vbt l1_e vss npn13G2 Nx=2
xr1_tail l1_e vss vss rppd w=2u l=3.5u

* second retiming latch, open while the clock is low, same devices again
xq2_ck1 l2_track ckn l2_tail vss npn13G2 Nx=1
xq2_ck2 l2_hold ckp l2_tail vss npn13G2 Nx=1
xq2_d1 r2n r1p l2_track vss npn13G2 Nx=1
xq2_d2 r2p r1n l2_track vss npn13G2 Nx=1
xq2_h1 r2n r2p l2_hold vss npn13G2 Nx=1
xq2_h2 r2p r2n l2_hold vss npn13G2 Nx=1
xr2_p vcc r2p vss rppd w=2u l=3.6u
xr2_n vcc r2n vss rppd w=2u l=3.6u
xq2_tail l2_tail vbt l2_e vss npn13G2 Nx=2
xr2_tail l2_e vss vss rppd w=2u l=3.5u

* clock AND retimed enable
* A low clock and a low enable both steer the tail into op, so the output parks low.
* The low-clock branch goes through an always-on device as well, so both edges see the same stack and
* the duty cycle stays at 50 %.
xqa_ck1 a_run ckp a_tail vss npn13G2 Nx=1                 ; 1 mA switch near peak fT
xqa_ck2 a_park ckn a_tail vss npn13G2 Nx=1
xqa_e1 on r2p a_run vss npn13G2 Nx=1
xqa_e2 op r2n a_run vss npn13G2 Nx=1
xqa_low op vcc a_park vss npn13G2 Nx=1                    ; same device as the enable switch
xra_p vcc op vss rppd w=2u l=2.04u                        ; 300 ohm for 300 mV into the buffer input
xra_n vcc on vss rppd w=2u l=2.04u
xqa_tail a_tail vbt a_e vss npn13G2 Nx=4                  ; 1 mA tail, four units
xra_tail a_e vss vss rppd w=4u l=3.5u

* wire estimates, 3 fF a latch node
cw_run_p run_p vss 3f
cw_run_n run_n vss 3f
cw_r0p r0p vss 3f
cw_r0n r0n vss 3f
cw_r1p r1p vss 3f
cw_r1n r1n vss 3f
cw_r2p r2p vss 3f
cw_r2n r2n vss 3f

.ends out_gate
