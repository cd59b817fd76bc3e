* Oscillator pre-buffer
.subckt prebuf tp tn op on vbt vcc vss

* tap the tank
xctp tp bp cap_cmim w=5u l=5u ; 40 fF tap, about three times the follower input
xctn tn bn cap_cmim w=5u l=5u ; 40 fF tap
xrbp vcc bp vss rppd w=0.5u l=10u ; 5 kOhm, base at vcc sets 1.6 V out
xrbn vcc bn vss rppd w=0.5u l=10u ; 5 kOhm

* followers
xqfp vcc bp op vss npn13G2 Nx=2 ; 2 mA with headroom for slewing
xqfn vcc bn on vss npn13G2 Nx=2 ; matches its partner

* tails
xqtp0 op vbt tep0 vss npn13G2 Nx=4 ; 4 units of 250 uA
xrtp0 tep0 vss vss rppd w=4u l=3.5u ; unit emitter resistor scaled by 4
xqtp1 op vbt tep1 vss npn13G2 Nx=4 ; 4 units of 250 uA
xrtp1 tep1 vss vss rppd w=4u l=3.5u ; scaled by 4
xqtn0 on vbt ten0 vss npn13G2 Nx=4 ; 4 units of 250 uA
xrtn0 ten0 vss vss rppd w=4u l=3.5u ; scaled by 4
xqtn1 on vbt ten1 vss npn13G2 Nx=4 ; 4 units of 250 uA
xrtn1 ten1 vss vss rppd w=4u l=3.5u ; scaled by 4
.ends prebuf
