* Dummy clock load of the 10 GHz divider

.subckt cml_div2_dummy ckp ckn vbt vcc vss

* Tie the upper pairs as diodes so that the clock switches see the latch's own collector level and current.
* master clock stage
xqm_ck1 mtrack ckp mtail vss npn13G2 Nx=1                 ; same switch as the divider
xqm_ck2 mhold ckn mtail vss npn13G2 Nx=1                  ; same switch as the divider
xqm_d1 mp mp mtrack vss npn13G2 Nx=1                      ; same upper device as the divider
xqm_d2 mn mn mtrack vss npn13G2 Nx=1                      ; same upper device as the divider
xqm_h1 mp mp mhold vss npn13G2 Nx=1                       ; same upper device as the divider
xqm_h2 mn mn mhold vss npn13G2 Nx=1                       ; same upper device as the divider
xrm_p vcc mp vss rppd w=2u l=2.45u                        ; same 350 ohm load
xrm_n vcc mn vss rppd w=2u l=2.45u                        ; same 350 ohm load
xqm_tail mtail vbt mtail_e vss npn13G2 Nx=4               ; 1 mA tail, four units
xrm_tail mtail_e vss vss rppd w=4u l=3.5u                 ; four unit emitter resistors

* slave clock stage
xqs_ck1 strack ckn stail vss npn13G2 Nx=1                 ; same switch as the divider
xqs_ck2 shold ckp stail vss npn13G2 Nx=1                  ; same switch as the divider
xqs_d1 sp sp strack vss npn13G2 Nx=1                      ; same upper device as the divider
xqs_d2 sn sn strack vss npn13G2 Nx=1                      ; same upper device as the divider
xqs_h1 sp sp shold vss npn13G2 Nx=1                       ; same upper device as the divider
xqs_h2 sn sn shold vss npn13G2 Nx=1                       ; same upper device as the divider
xrs_p vcc sp vss rppd w=2u l=2.45u                        ; same 350 ohm load
xrs_n vcc sn vss rppd w=2u l=2.45u                        ; same 350 ohm load
xqs_tail stail vbt stail_e vss npn13G2 Nx=4               ; 1 mA tail, four units
xrs_tail stail_e vss vss rppd w=4u l=3.5u                 ; four unit emitter resistors

.ends cml_div2_dummy
