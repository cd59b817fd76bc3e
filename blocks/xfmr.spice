* Coupling transformer
.subckt xfmr p1 p2 pc s1 s2 sc

* primary halves, centre tap at pc
lpa p1 pa 367p ; 1.1 nH differential with the halves coupled at 0.5
rpa pa pc 3.3 ; series Q of 10.5 at 10 GHz, the substrate takes the coil to 10
lpb pc pb 367p ; other half
rpb pb p2 3.3 ; series Q of 10.5

* secondary halves, 2:1 turns
lsa s1 sa 92p ; 275 pH differential, so the emitters see k*sqrt(Ls/Lp) = 0.3 of the primary swing
rsa sa sc 0.82 ; series Q of 10.5
lsb sc sb 92p ; other half
rsb sb s2 0.82 ; series Q of 10.5

* Couple the halves of each winding at 0.5 so that the common-mode inductance stays a quarter of the differential one, as in a real centre-tapped coil. Uncoupled halves let the common mode of the core ring up at 20 to 30 GHz.
kp lpa lpb 0.5
ks lsa lsb 0.5
ka lpa lsa 0.59
kb lpb lsb 0.59
kc lpa lsb 0.295
kd lpb lsa 0.295

* primary oxide and substrate
cop1 p1 up1 12f ; port oxide under the outer turn
rup1 up1 0 400 ; substrate spreading
cop2 p2 up2 12f ; port oxide
rup2 up2 0 400 ; substrate spreading

* secondary oxide and substrate
cos1 s1 us1 5f ; port oxide under the inner turns
rus1 us1 0 400 ; substrate spreading
cos2 s2 us2 5f ; port oxide
rus2 us2 0 400 ; substrate spreading

* winding capacitance
cp1 p1 pc 8f ; turn-to-turn
cp2 p2 pc 8f ; turn-to-turn
cs1 s1 sc 3f ; turn-to-turn
cs2 s2 sc 3f ; turn-to-turn
cx1 p1 s1 3f ; primary to secondary, across the gap
cx2 p2 s2 3f ; primary to secondary
.ends xfmr
