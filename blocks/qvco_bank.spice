* Tank tuning bank

* Switched steps and varactors are subcircuits of their own, so that the tank bench can take each
* loader off the tank by itself.
.subckt qvco_steps tp tn b0 b1 b2 vdd vss

* decode band bits
xinv0 g0 b0 vdd vss sg13g2_inv_1
xinv1 g1 b1 vdd vss sg13g2_inv_1
xinv2 g2 b2 vdd vss sg13g2_inv_1
xbuf0 d0 g0 vdd vss sg13g2_inv_1
xbuf1 d1 g1 vdd vss sg13g2_inv_1
xbuf2 d2 g2 vdd vss sg13g2_inv_1

* fixed tank capacitance
xcf tp tn cap_cmim w=7.45u l=7.45u ; 83 fF sets the top band

* The tank's common mode at twice the frequency reaches the on-state switch nodes through the
* step capacitors and swings them 85 mV below ground at 0.6 V a side. The feed divider therefore
* holds them 80 mV above ground when on, so the gate stays under 1.32 V to drain and source.

* bit 0
xc0p tp a0 cap_cmim w=4.56u l=4.56u ; 32 fF, one band step with its switch
xs0 a0 g0 k0 vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 ; Q near 30 at 10 GHz
xc0n tn k0 cap_cmim w=4.56u l=4.56u ; matches its partner
xh0 g0 vss cap_cmim w=10u l=10u ; 150 fF holds the gate against the tank's common mode, which otherwise rides on vdd
xr0a a0 m0 vss rppd w=0.5u l=40u ; 20 kOhm keeps the bank Q
xr0k k0 m0 vss rppd w=0.5u l=40u ; 20 kOhm
xr0h d0 m0 vss rppd w=0.5u l=10u ; near half of vdd for off-state nodes
xr0l m0 vss vss rppd w=0.5u l=10u ; near half of vdd for off-state nodes
xr0t vdd m0 vss rppd w=0.5u l=74u ; 37 kOhm lifts on-state nodes by 80 mV

* bit 1
xc1p tp a1 cap_cmim w=6.48u l=6.48u ; two steps
xs1 a1 g1 k1 vss sg13_lv_nmos w=38u l=0.13u ng=19 rfmode=1 ; Q near 30
xc1n tn k1 cap_cmim w=6.48u l=6.48u ; two steps
xh1 g1 vss cap_cmim w=14u l=14u ; 300 fF, same
xr1a a1 m1 vss rppd w=0.5u l=40u ; 20 kOhm
xr1k k1 m1 vss rppd w=0.5u l=40u ; 20 kOhm
xr1h d1 m1 vss rppd w=0.5u l=10u ; near half of vdd for off-state nodes
xr1l m1 vss vss rppd w=0.5u l=10u ; near half of vdd for off-state nodes
xr1t vdd m1 vss rppd w=0.5u l=74u ; 37 kOhm lift, as bit 0

* bit 2
xc2p tp a2 cap_cmim w=9.12u l=9.12u ; four steps
xs2 a2 g2 k2 vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1 ; Q near 30
xc2n tn k2 cap_cmim w=9.12u l=9.12u ; four steps
xh2 g2 vss cap_cmim w=20u l=20u ; 600 fF, same
xr2a a2 m2 vss rppd w=0.5u l=40u ; 20 kOhm
xr2k k2 m2 vss rppd w=0.5u l=40u ; 20 kOhm
xr2h d2 m2 vss rppd w=0.5u l=10u ; near half of vdd for off-state nodes
xr2l m2 vss vss rppd w=0.5u l=10u ; near half of vdd for off-state nodes
xr2t vdd m2 vss rppd w=0.5u l=74u ; 37 kOhm lift, as bit 0
.ends qvco_steps

.subckt qvco_varactors tp tn vtune vdd vss

* Bias both halves' gates as high as the gate stress allows. With 0.75 of a 0.6 V tank swing on
* the gate, 0.66 of vdd stays under 1.32 V to the substrate at ff_cold.
xrva vdd va vss rppd w=0.5u l=13.6u ; divider top
xrvm va vb vss rppd w=0.5u l=2.4u ; taps at 0.66 and 0.6 of vdd
xrvb vb vss vss rppd w=0.5u l=24u ; divider bottom
xcva va vss cap_cmim w=10u l=10u ; bias decoupling
xcvb vb vss cap_cmim w=10u l=10u ; bias decoupling

* varactor half a
xcap tp vap cap_cmim w=11.5u l=11.5u ; 200 fF coupling, 0.75 of the swing reaches the gate
xcan tn van cap_cmim w=11.5u l=11.5u ; matches its partner
xrap vap va vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xran van va vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xvap0 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1 ; 0.3 um for a 3:1 C-V ratio, one of seven in parallel because the kit puts 40 Ohm of gate in each device
xvap1 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvap2 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvap3 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvap4 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvap5 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvap6 vtune vap vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvan0 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1 ; matches its partner, seven of them
xvan1 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvan2 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvan3 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvan4 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvan5 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvan6 vtune van vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1

* varactor half b
xcbp tp vbp cap_cmim w=11.5u l=11.5u ; 200 fF coupling, 0.75 of the swing reaches the gate
xcbn tn vbn cap_cmim w=11.5u l=11.5u ; matches its partner
xrbp vbp vb vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xrbn vbn vb vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xvbp0 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1 ; 0.3 um for a 3:1 C-V ratio, one of seven in parallel because the kit puts 40 Ohm of gate in each device
xvbp1 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbp2 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbp3 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbp4 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbp5 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbp6 vtune vbp vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbn0 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1 ; matches its partner, seven of them
xvbn1 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbn2 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbn3 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbn4 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbn5 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
xvbn6 vtune vbn vtune vss sg13_lv_nmos w=2.9u l=0.3u ng=3 rfmode=1
.ends qvco_varactors

.subckt qvco_bank tp tn vtune b0 b1 b2 vdd vss
xst tp tn b0 b1 b2 vdd vss qvco_steps
xva tp tn vtune vdd vss qvco_varactors
.ends qvco_bank
