* ldo_ota: error amplifier, a PMOS-input folded cascode whose gain R_L sets (A = gm1*R_L/2)
.subckt ldo_ota vin vss inp inn ss out dio fold_d fold_o pb pc nb nc cal_hb
* --- tail: 16 uA copy of the pb reference (w=2u l=4u at 1 uA); long L for output resistance
xt1 tail pb vin vin sg13_hv_pmos w=32u l=4u ng=4
* --- input pair: 8 uA each at the bias core's density (0.09 uA/um, L=1u): gm1 = 8 x gm(core) = 8*ln4/R (constant gm)
* large area for matching (untrimmed sigma 1.2 mV over 30 seeds at tt), body to the common source
xp1 fold_d inp tail tail sg13_hv_pmos w=96u l=1u ng=8     ; feedback input: its drain is the mirror's diode side, so out rises with inp
xp2 fold_o inn tail tail sg13_hv_pmos w=96u l=1u ng=8
xp3 fold_o ss tail tail sg13_hv_pmos w=96u l=1u ng=8     ; soft-start input, same size as xp2: min(inn, ss) wins
* --- folding sinks: 12 uA each (nb reference w=4u l=4u at 1 uA, near weak inversion: Vdsat 0.1-0.2 V) = pair 8 +
* DAC share 1.2 + cascode 2.8; long L, large area: their mismatch reaches the input scaled by gm_n/gm1
xn1 fold_d nb vss vss sg13_hv_nmos w=48u l=4u ng=4
xn2 fold_o nb vss vss sg13_hv_nmos w=48u l=4u ng=4
* --- NMOS cascodes, wide for a low Vdsat: gate nc 1.055-1.085 V holds the folding nodes 0.25-0.5 V, between the
*     sinks' Vdsat and out's floor at 10 mA
xn3 dio nc fold_d vss sg13_hv_nmos w=8u l=1u
xn4 out nc fold_o vss sg13_hv_nmos w=8u l=1u
* --- wide-swing PMOS cascode mirror with a diode under each mirror source: dio = VIN - Vsg(D) - Vsg(M), two
* devices in weak inversion, as out = VIN - Vsg(pass) - Vsg(buffer) is two such devices; so dio tracks where out
* regulates. Since s1 = s2, the output side keeps Vsg(M) - (out - dio) for xm2 and xm2c together: the wide diodes
* hold the no-load point low (out - dio +0.08 to +0.15 V), so xm2c keeps 50 mV of margin hot; at 10 mA out sits
* 0.24-0.40 V below dio, which the gain (>= 100) turns into <= 8 mV at VOUT.
xd1 s1 s1 vin vin sg13_hv_pmos w=48u l=1u ng=4  ; source diode, diode side: 0.06 uA/um, deep weak inversion
xm1 md dio s1 s1 sg13_hv_pmos w=12u l=1u        ; mirror device, diode side (Vdsat 0.13-0.21 V)
xm1c dio pc md vin sg13_hv_pmos w=32u l=0.5u ng=4 ; cascode, wide: Vdsat near its weak-inversion floor
xd2 s2 s2 vin vin sg13_hv_pmos w=48u l=1u ng=4  ; source diode, output side
xm2 mo dio s2 s2 sg13_hv_pmos w=12u l=1u        ; mirror device, output side
xm2c out pc mo vin sg13_hv_pmos w=32u l=0.5u ng=4 ; cascode
* --- gain-setting load: rppd (same material as the bias core's R, so gm1*R_L holds over process and temperature).
* A(DC) = gm1*R_L/2 (gm1 of one pair device, ~125 uS) ~ 150 (147-154 over the corners) with R_L = 2.4 Mohm;
* 8 equal segments for the layout.
xrl1 out rl1 vss rppd w=0.5u l=580u
xrl2 rl1 rl2 vss rppd w=0.5u l=580u
xrl3 rl2 rl3 vss rppd w=0.5u l=580u
xrl4 rl3 rl4 vss rppd w=0.5u l=580u
xrl5 rl4 rl5 vss rppd w=0.5u l=580u
xrl6 rl5 rl6 vss rppd w=0.5u l=580u
xrl7 rl6 rl7 vss rppd w=0.5u l=580u
xrl8 rl7 dio vss rppd w=0.5u l=580u
* --- lag network in parallel with R_L (no DC current, so the calibration point stays): above its zero the gain drops
* to gm1*(R_L||R_z)/2, a third of the DC gain, which holds the 10 mA crossover near 0.2 MHz and keeps the out pole
* (R_L||R_z with about 0.2 pF) near 1 MHz, while the DC gain stays ~150 for accuracy. Pole
* 1/(2pi(R_L+R_z)C_z) ~ 9 kHz, zero 1/(2pi R_z C_z) ~ 26 kHz: a ratio of 3 costs at most 30 deg, where the light-load
* crossovers (10-60 kHz) sit.
xrz1 out rz1 vss rppd w=0.5u l=580u                        ; R_z = 1.2 Mohm in four segments (the R_L unit)
xrz2 rz1 rz2 vss rppd w=0.5u l=580u
xrz3 rz2 rz3 vss rppd w=0.5u l=580u
xrz4 rz3 rz4 vss rppd w=0.5u l=580u
xsz rz4 cal_hb czp vss sg13_hv_nmos w=2u l=0.5u           ; opens the lag network while calibrating: with C_z in, the
*                                                            output's slow mode ((R_L+R_z)C_z ~ 18 us) carried each
*                                                            trial's history into the next decision (SAR settling);
*                                                            without it out settles with R_L*C_out ~ 0.6 us. No DC
*                                                            current flows here, so the calibration point stays.
xcz czp dio cap_cmim w=57.7u l=57.7u                       ; C_z = 5 pF MIM
.ends
