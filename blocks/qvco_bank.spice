* Tank tuning bank
.subckt qvco_bank tp tn vtune b0 b1 b2 vdd vss

* decode band bits
xinv0 g0 b0 vdd vss sg13g2_inv_1
xinv1 g1 b1 vdd vss sg13g2_inv_1
xinv2 g2 b2 vdd vss sg13g2_inv_1
xbuf0 d0 g0 vdd vss sg13g2_inv_1
xbuf1 d1 g1 vdd vss sg13g2_inv_1
xbuf2 d2 g2 vdd vss sg13g2_inv_1

* fixed tank capacitance
xcf tp tn cap_cmim w=10u l=10u ; 152 fF sets the top band near 11 GHz

* bit 0
xc0p tp a0 cap_cmim w=4.5u l=4.5u ; 31 fF, one band step with its switch
xs0 a0 g0 k0 vss sg13_lv_nmos w=14u l=0.13u ng=7 rfmode=1 ; Q near 20 at 10 GHz
xc0n tn k0 cap_cmim w=4.5u l=4.5u ; 31 fF
xr0a a0 m0 vss rppd w=0.5u l=40u ; 20 kOhm keeps the bank Q
xr0k k0 m0 vss rppd w=0.5u l=40u ; 20 kOhm
xr0h d0 m0 vss rppd w=0.5u l=10u ; halves vdd for off-state nodes
xr0l m0 vss vss rppd w=0.5u l=10u ; halves vdd for off-state nodes

* bit 1
xc1p tp a1 cap_cmim w=6.4u l=6.4u ; 62 fF, two steps
xs1 a1 g1 k1 vss sg13_lv_nmos w=28u l=0.13u ng=14 rfmode=1 ; Q near 20
xc1n tn k1 cap_cmim w=6.4u l=6.4u ; 62 fF
xr1a a1 m1 vss rppd w=0.5u l=40u ; 20 kOhm
xr1k k1 m1 vss rppd w=0.5u l=40u ; 20 kOhm
xr1h d1 m1 vss rppd w=0.5u l=10u ; halves vdd for off-state nodes
xr1l m1 vss vss rppd w=0.5u l=10u ; halves vdd for off-state nodes

* bit 2
xc2p tp a2 cap_cmim w=8.95u l=8.95u ; 122 fF, four steps
xs2 a2 g2 k2 vss sg13_lv_nmos w=54u l=0.13u ng=27 rfmode=1 ; Q near 20
xc2n tn k2 cap_cmim w=8.95u l=8.95u ; 122 fF
xr2a a2 m2 vss rppd w=0.5u l=40u ; 20 kOhm
xr2k k2 m2 vss rppd w=0.5u l=40u ; 20 kOhm
xr2h d2 m2 vss rppd w=0.5u l=10u ; halves vdd for off-state nodes
xr2l m2 vss vss rppd w=0.5u l=10u ; halves vdd for off-state nodes

* varactor gate biases
xrva vdd va vss rppd w=0.5u l=20u ; divider top
xrvm va vb vss rppd w=0.5u l=20u ; taps at 0.75 and 0.5 of vdd
xrvb vb vss vss rppd w=0.5u l=40u ; divider bottom
xcva va vss cap_cmim w=10u l=10u ; bias decoupling
xcvb vb vss cap_cmim w=10u l=10u ; bias decoupling

* varactor half a
xcap tp vap cap_cmim w=9u l=9u ; 123 fF coupling
xcan tn van cap_cmim w=9u l=9u ; 123 fF coupling
xrap vap va vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xran van va vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xvap vtune vap vtune vss sg13_lv_nmos w=20u l=0.5u ng=20 rfmode=1 ; gate at 0.75 vdd, its half of the C-V curve sits high in the window
xvan vtune van vtune vss sg13_lv_nmos w=20u l=0.5u ng=20 rfmode=1 ; matches its partner

* varactor half b
xcbp tp vbp cap_cmim w=9u l=9u ; 123 fF coupling
xcbn tn vbn cap_cmim w=9u l=9u ; 123 fF coupling
xrbp vbp vb vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xrbn vbn vb vss rppd w=0.5u l=40u ; 20 kOhm gate feed
xvbp vtune vbp vtune vss sg13_lv_nmos w=20u l=0.5u ng=20 rfmode=1 ; gate at 0.5 vdd, its half sits low in the window
xvbn vtune vbn vtune vss sg13_lv_nmos w=20u l=0.5u ng=20 rfmode=1 ; matches its partner
.ends qvco_bank
