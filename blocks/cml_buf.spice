* CML output buffer

.subckt cml_buf ip in op on vbt vcc vss

* switching pair
xq_p on ip tail vss npn13G2 Nx=2                          ; 1.5 mA, two fingers keep it below peak-fT crowding
xq_n op in tail vss npn13G2 Nx=2                          ; matches its partner

* loads
xr_p vcc op vss rppd w=4u l=3.58u                         ; 250 ohm, 350 mV swing, 10-90 % edges of 22 to 27 ps into 40 fF at tt
xr_n vcc on vss rppd w=4u l=3.58u

* tail
xq_tail tail vbt tail_e vss npn13G2 Nx=6                  ; 1.5 mA tail, six units
xr_tail tail_e vss vss rppd w=6u l=3.5u                   ; six unit emitter resistors

* wire estimates
cw_op op vss 5f                                           ; wire estimate
cw_on on vss 5f                                           ; wire estimate

.ends cml_buf
