* Coupling transformer
.subckt xfmr p1 p2 pc s1 s2 sc

* primary halves, centre tap at pc
lpa p1 pa 300p ; 0.9 nH differential with the halves coupled at 0.5
rpa pa pc 2.83 ; Q = 10 at 10 GHz
lpb pc pb 300p ; other half
rpb pb p2 2.83 ; Q = 10 at 10 GHz

* secondary halves, 2:1 turns
lsa s1 sa 75p ; 225 pH differential, so the emitters see k*sqrt(Ls/Lp) = 0.3 of the primary swing
rsa sa sc 0.707 ; Q = 10 at 10 GHz
lsb sc sb 75p ; other half
rsb sb s2 0.707 ; Q = 10 at 10 GHz

* Couple the halves of each winding at 0.5 so that the common-mode inductance stays a quarter of the differential one, as in a real centre-tapped coil. Uncoupled halves let the common mode of the core ring up at 20 to 30 GHz.
kp lpa lpb 0.5
ks lsa lsb 0.5
ka lpa lsa 0.59
kb lpb lsb 0.59
kc lpa lsb 0.295
kd lpb lsa 0.295

* winding capacitance
cp1 p1 pc 8f ; turn-to-turn estimate
cp2 p2 pc 8f ; turn-to-turn estimate
cs1 s1 sc 3f ; turn-to-turn estimate
cs2 s2 sc 3f ; turn-to-turn estimate
.ends xfmr
