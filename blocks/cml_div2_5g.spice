* CML divide-by-2, 5 GHz size

.subckt cml_div2_5g ckp ckn ip in qp qn vbt vcc vss

* master latch, clocked on ckp
xqm_ck1 mtrack ckp mtail vss npn13G2 Nx=1                 ; smallest switch, 0.5 mA is ample at 5 GHz
xqm_ck2 mhold ckn mtail vss npn13G2 Nx=1                  ; smallest switch
xqm_d1 mp sn mtrack vss npn13G2 Nx=1                      ; smallest switch
xqm_d2 mn sp mtrack vss npn13G2 Nx=1                      ; smallest switch
xqm_h1 mp mn mhold vss npn13G2 Nx=1                       ; smallest switch
xqm_h2 mn mp mhold vss npn13G2 Nx=1                       ; smallest switch
xrm_p vcc mp vss rppd w=1u l=2.45u                        ; 700 ohm for 350 mV swing at 0.5 mA
xrm_n vcc mn vss rppd w=1u l=2.45u                        ; 700 ohm for 350 mV swing at 0.5 mA
xqm_tail mtail vbt mtail_e vss npn13G2 Nx=2               ; 0.5 mA tail, two units
xrm_tail mtail_e vss vss rppd w=2u l=3.5u                 ; two unit emitter resistors

* slave latch, clocked on ckn
xqs_ck1 strack ckn stail vss npn13G2 Nx=1                 ; smallest switch
xqs_ck2 shold ckp stail vss npn13G2 Nx=1                  ; smallest switch
xqs_d1 sp mp strack vss npn13G2 Nx=1                      ; smallest switch
xqs_d2 sn mn strack vss npn13G2 Nx=1                      ; smallest switch
xqs_h1 sp sn shold vss npn13G2 Nx=1                       ; smallest switch
xqs_h2 sn sp shold vss npn13G2 Nx=1                       ; smallest switch
xrs_p vcc sp vss rppd w=1u l=2.45u                        ; 700 ohm for 350 mV swing at 0.5 mA
xrs_n vcc sn vss rppd w=1u l=2.45u                        ; 700 ohm for 350 mV swing at 0.5 mA
xqs_tail stail vbt stail_e vss npn13G2 Nx=2               ; 0.5 mA tail, two units
xrs_tail stail_e vss vss rppd w=2u l=3.5u                 ; two unit emitter resistors

* output followers
xqf_ip vcc sp ip vss npn13G2 Nx=1                         ; 0.25 mA follower
xqf_in vcc sn in vss npn13G2 Nx=1                         ; 0.25 mA follower
xqf_qp vcc mp qp vss npn13G2 Nx=1                         ; 0.25 mA follower
xqf_qn vcc mn qn vss npn13G2 Nx=1                         ; 0.25 mA follower
xqb_ip ip vbt ip_e vss npn13G2 Nx=1                       ; one unit, 2.5 GHz into one HBT pair
xqb_in in vbt in_e vss npn13G2 Nx=1                       ; one unit
xqb_qp qp vbt qp_e vss npn13G2 Nx=1                       ; one unit, same as I side for balance
xqb_qn qn vbt qn_e vss npn13G2 Nx=1                       ; one unit
xrb_ip ip_e vss vss rppd w=1u l=3.5u                      ; unit emitter resistor
xrb_in in_e vss vss rppd w=1u l=3.5u                      ; unit emitter resistor
xrb_qp qp_e vss vss rppd w=1u l=3.5u                      ; unit emitter resistor
xrb_qn qn_e vss vss rppd w=1u l=3.5u                      ; unit emitter resistor

.ends cml_div2_5g
