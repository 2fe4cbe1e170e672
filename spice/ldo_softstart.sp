* ldo_softstart: ramp capacitor on ss, charged by the bias's iss (133 nA, flat over process, VIN and temperature),
* so the ramp's rate spreads only with the rppd and MIM corners (+-10% each): ss reaches 0.6 V in 33-52 us.
* ssh_hb low holds ss at VIN (hv PMOS), ssr_h high holds ss at 0 (hv NMOS); never both (the logic).
.subckt ldo_softstart vin vss ss iss ssh_hb ssr_h
xrj iss ss vss rppd w=2u l=1u                            $ iss joins ss (a short poly link, ~0.2 kohm, no ideal element)
* --- ramp capacitor: 133 nA * 41 us / 0.6 V = 9.1 pF
xc1 ss vss cap_cmim w=39u l=39u                         $ unit 1 of 4 (39 x 39 um, ~2.3 pF)
xc2 ss vss cap_cmim w=39u l=39u                         $ unit 2
xc3 ss vss cap_cmim w=39u l=39u                         $ unit 3
xc4 ss vss cap_cmim w=39u l=39u                         $ unit 4
* switches long (l=1u) to keep off-leakage at fast_hot far below 0.1 uA; still fast enough for their jobs
xph ss ssh_hb vin vin sg13_hv_pmos w=1u l=1u            $ pulls 9 pF to VIN within ~1 us; 8 us available
xnr ss ssr_h vss vss sg13_hv_nmos w=2u l=1u             $ empties 9 pF from VIN in < 0.5 us (PREP is 1 us)
.ends ldo_softstart
