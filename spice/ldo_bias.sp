* ldo_bias: constant-gm beta multiplier plus a Vbe/R loop, and their flat sum for the soft-start and the trim DAC
.subckt ldo_bias vin vss on_h pb pc nb nc iss idac
* --- enable: on_h low holds every loop off and draws nothing
xinvp onb on_h vin vin sg13_hv_pmos w=0.5u l=0.5u      ; minimum inverter: on_h -> onb, no static current
xinvn onb on_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xoffp pa on_h vin vin sg13_hv_pmos w=0.5u l=0.5u        ; on_h low: core PMOS gate to VIN (core off)
xoffn nb onb vss vss sg13_hv_nmos w=0.5u l=0.5u        ; on_h low: core NMOS gate to 0
xoffq qm on_h vin vin sg13_hv_pmos w=0.5u l=0.5u        ; on_h low: CTAT loop PMOS gate to VIN

* --- constant-gm core, moderate inversion (gm/I 17 /V at tt): I*R = Vgs(xpa) - Vgs(xpb) = 74 mV, I = 1 uA at tt;
*     PMOS at the pair's density (0.08 uA/um at tt, L=1u)
xpa pa pa vin vin sg13_hv_pmos w=12u l=1u ng=2         ; 1x PMOS diode, same density (0.08 uA/um at tt) and L as the OTA input pair
xna pa nb vss vss sg13_hv_nmos w=4u l=4u               ; NMOS mirror copy (long L: high r_o; 0.25 uA/um like xnb)
xpb1 nb pa rs rs sg13_hv_pmos w=12u l=1u ng=2                ; 4x PMOS (four unit instances), body to source: K = 4 exactly
xpb2 nb pa rs rs sg13_hv_pmos w=12u l=1u ng=2
xpb3 nb pa rs rs sg13_hv_pmos w=12u l=1u ng=2
xpb4 nb pa rs rs sg13_hv_pmos w=12u l=1u ng=2
xr1 vin rs vss rppd w=1u l=300u                        ; R ~ 77 kohm rppd: sets I = 74 mV/R = 1 uA at tt; same material as R_L in the OTA
xnb nb nb vss vss sg13_hv_nmos w=4u l=4u               ; NMOS diode, the nb reference: 1 uA in w=4u l=4u, near weak
*                                                        inversion, so the folding sinks' Vdsat stays 0.1-0.2 V

* --- start-up legs: sx (core) and sy (CTAT loop) are pulled up weakly; while a loop is off its node stays high
* and a kicker pulls that loop's PMOS gate down; once the loop runs, a copy of its current (xs3: 2 uA from nb;
* xs8: an NMOS on Vbe) holds the node near 0 and the kicker is off. Left over: the weak pull-ups' current.
xs0 sx onb vin vin sg13_hv_pmos w=0.15u l=50u          ; weak pull-up (~0.1 uA), on while enabled
xs5 sx onb vss vss sg13_hv_nmos w=0.5u l=0.5u          ; disabled: sx low, kicker off
xs3 sx nb vss vss sg13_hv_nmos w=8u l=4u               ; core up: sinks 2 uA, beats the pull-up
xs1 pa sx vss vss sg13_hv_nmos w=0.3u l=20u            ; kicker of the core: weak (~1 uA), so it only nudges the loop
xs6 sy onb vin vin sg13_hv_pmos w=0.15u l=50u          ; weak pull-up of the CTAT loop's start-up node
xs7 sy onb vss vss sg13_hv_nmos w=0.5u l=0.5u          ; disabled: sy low
xs8 sy qa vss vss sg13_hv_nmos w=10u l=1u               ; CTAT loop up (qa = Vbe, 0.5-0.8 V): sinks 2-4 uA, beats the pull-up
xs2 qm sy vss vss sg13_hv_nmos w=0.3u l=20u            ; kicker of the CTAT loop: weak, so it cannot hold qm down near qa (a strong one
*                                                        latched the loop off with the sense below threshold at slow_cold)

* --- CTAT loop: I = Vbe/R3, about 1 uA at tt, -0.25 %/K
xq1 qb qa vss vss npn13G2 Nx=1 selft=0        ; Vbe of the kit HBT: a CTAT voltage with a tight process spread
xr3 qa vss vss rppd w=0.5u l=1200u                     ; R3 ~ 620 kohm rppd: I_ctat = Vbe/R3 (tracks R of the core)
xm1 qm qb qa vss sg13_hv_nmos w=2u l=1u                ; follower: sets qa = Vbe and carries Vbe/R3 + base current
xm3 qm qm vin vin sg13_hv_pmos w=2u l=4u               ; PMOS mirror diode of the CTAT loop
xm4 qb qm vin vin sg13_hv_pmos w=2u l=4u               ; copies the current into Q1's collector
xcq qb vss cap_cmim w=20u l=20u                        ; 0.6 pF on the loop's high-impedance node: without it the
*                                                        loop rang at ~125 MHz on each VIN kick and transients stalled at Q1

* --- distribution
xpbn pb nb vss vss sg13_hv_nmos w=4u l=4u              ; 1 uA into the pb diode
xpbp pb pb vin vin sg13_hv_pmos w=2u l=4u              ; pb reference diode, w=2u l=4u at 1 uA (the blocks copy it)
* --- pc: VIN - Vsg(source diode) - Vx - Vsg(cascode), each from a replica at the mirror's own density, so the
*     mirror devices keep Vx - Vdsat (60-150 mV) and the cascodes the rest of Vsg(M) at every corner
xpcf pcf pa vin vin sg13_hv_pmos w=7.2u l=1u           ; 1 uA for the pc replica stack: 0.6 uA PTAT (as xdp, 3x) ...
xpcg pcf qm vin vin sg13_hv_pmos w=0.72u l=4u          ; ... plus 0.4 uA CTAT (as xdc, 0.5x): the drop on xpcr
*                                                        rises with the mirror's Vdsat (0.13 V cold, 0.21 V hot)
xpcm pcf pcf vss vss sg13_hv_nmos w=4u l=4u            ; NMOS diode, low density: pc's sink keeps its margin at VIN 2.5 V cold
xpcn pc pcf vss vss sg13_hv_nmos w=4u l=4u             ; the 1 uA sink of the pc replica stack
xpcd pcd pcd vin vin sg13_hv_pmos w=16u l=1u ng=2       ; replica of the mirror's source diode at its density
xpcr pcd pcr vss rppd w=0.5u l=630u                     ; Vx: 1 uA x 0.33 Mohm, the mirror's Vdsat plus 60-150 mV
xpcc pc pc pcr vin sg13_hv_pmos w=12u l=0.5u ng=2       ; replica of the mirror cascode at its density, body at VIN
* --- nc: the folding nodes' level (I x R_n, 0.21 V cold to 0.33 V hot) plus Vgs of a replica of the NMOS cascodes at their density,
*     so the folding nodes sit 0.1 V above the sinks' Vdsat at every corner and stay under out's floor at 10 mA
xncp nc pb vin vin sg13_hv_pmos w=1.6u l=4u            ; 0.8 uA PTAT ...
xncq nc qm vin vin sg13_hv_pmos w=0.36u l=4u           ; ... plus 0.2 uA CTAT: the drop on R_n rises with the sinks' Vdsat
xncc nc nc ncs vss sg13_hv_nmos w=2.8u l=1u            ; replica of the NMOS cascodes at their density (1 uA against 2.8 uA in 8 um)
xncr ncs vss vss rppd w=0.5u l=590u                    ; R_n ~0.3 Mohm: the folding nodes' level

* --- flat currents: PTAT part from pa, CTAT part from qm, summed at the output node
xdp idac pa vin vin sg13_hv_pmos w=2.36u l=1u         ; PTAT share of idac: 0.197 x core current
xdc idac qm vin vin sg13_hv_pmos w=1.45u l=4u          ; CTAT share of idac: 0.725 x Vbe/R3 (0.27:1 PTAT:CTAT is flat, tt/sc/fh)
xsp iss pb vin vin sg13_hv_pmos w=0.5u l=15.1u         ; PTAT share of iss, 71 nA at 27 C (pb's density; long L: flat with VIN and ss)
xsc iss qm vin vin sg13_hv_pmos w=0.5u l=19.4u         ; CTAT share, 62 nA: 1.15:1 holds iss at 133 nA +-1% over -40 to 125 C
.ends
