* CML divide-by-2, 10 GHz

.subckt cml_div2 ckp ckn ip in qp qn vbt vcc vss

* master latch, clocked on ckp
xqm_ck1 mtrack ckp mtail vss npn13G2 Nx=1                 ; 1 mA switch near peak fT
xqm_ck2 mhold ckn mtail vss npn13G2 Nx=1                  ; 1 mA switch near peak fT
xqm_d1 mp sn mtrack vss npn13G2 Nx=1                      ; matches clock switch
xqm_d2 mn sp mtrack vss npn13G2 Nx=1                      ; matches clock switch
xqm_h1 mp mn mhold vss npn13G2 Nx=1                       ; matches clock switch
xqm_h2 mn mp mhold vss npn13G2 Nx=1                       ; matches clock switch
xrm_p vcc mp vss rppd w=2u l=2.45u                        ; 350 ohm for 350 mV swing at 1 mA
xrm_n vcc mn vss rppd w=2u l=2.45u                        ; 350 ohm for 350 mV swing at 1 mA
xqm_tail mtail vbt mtail_e vss npn13G2 Nx=4               ; 1 mA tail, four units
xrm_tail mtail_e vss vss rppd w=4u l=3.5u                 ; four unit emitter resistors

* slave latch, clocked on ckn
xqs_ck1 strack ckn stail vss npn13G2 Nx=1                 ; 1 mA switch near peak fT
xqs_ck2 shold ckp stail vss npn13G2 Nx=1                  ; 1 mA switch near peak fT
xqs_d1 sp mp strack vss npn13G2 Nx=1                      ; matches clock switch
xqs_d2 sn mn strack vss npn13G2 Nx=1                      ; matches clock switch
xqs_h1 sp sn shold vss npn13G2 Nx=1                       ; matches clock switch
xqs_h2 sn sp shold vss npn13G2 Nx=1                       ; matches clock switch
xrs_p vcc sp vss rppd w=2u l=2.45u                        ; 350 ohm for 350 mV swing at 1 mA
xrs_n vcc sn vss rppd w=2u l=2.45u                        ; 350 ohm for 350 mV swing at 1 mA
xqs_tail stail vbt stail_e vss npn13G2 Nx=4               ; 1 mA tail, four units
xrs_tail stail_e vss vss rppd w=4u l=3.5u                 ; four unit emitter resistors

* output followers
xqf_ip vcc sp ip vss npn13G2 Nx=2                         ; low vbe keeps output CM up
xqf_in vcc sn in vss npn13G2 Nx=2                         ; low vbe keeps output CM up
xqf_qp vcc mp qp vss npn13G2 Nx=2                         ; low vbe keeps output CM up
xqf_qn vcc mn qn vss npn13G2 Nx=2                         ; low vbe keeps output CM up
xqb_ip ip vbt ip_e vss npn13G2 Nx=2                       ; 0.5 mA slews next clock pair at 5 GHz
xqb_in in vbt in_e vss npn13G2 Nx=2                       ; 0.5 mA slews next clock pair at 5 GHz
xqb_qp qp vbt qp_e vss npn13G2 Nx=2                       ; 0.5 mA, same as I side for balance
xqb_qn qn vbt qn_e vss npn13G2 Nx=2                       ; 0.5 mA, same as I side for balance
xrb_ip ip_e vss vss rppd w=2u l=3.5u                      ; two unit emitter resistors
xrb_in in_e vss vss rppd w=2u l=3.5u                      ; two unit emitter resistors
xrb_qp qp_e vss vss rppd w=2u l=3.5u                      ; two unit emitter resistors
xrb_qn qn_e vss vss rppd w=2u l=3.5u                      ; two unit emitter resistors

.ends cml_div2
