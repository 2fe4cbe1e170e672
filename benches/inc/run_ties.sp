* run_ties: the calibration logic's outputs held in RUN by the kit's tie cells (on = 1, cal = ssh = ssr = stb = 0)
* with the reset trim code 32 (t5 = 1), for benches that judge the regulator in regulation without the logic.
.subckt run_ties vddaon vss on cal ssh ssr stb t0 t1 t2 t3 t4 t5
xhon on vddaon vss sg13g2_tiehi
xlcal cal vddaon vss sg13g2_tielo
xlssh ssh vddaon vss sg13g2_tielo
xlssr ssr vddaon vss sg13g2_tielo
xlstb stb vddaon vss sg13g2_tielo
xlt0 t0 vddaon vss sg13g2_tielo
xlt1 t1 vddaon vss sg13g2_tielo
xlt2 t2 vddaon vss sg13g2_tielo
xlt3 t3 vddaon vss sg13g2_tielo
xlt4 t4 vddaon vss sg13g2_tielo
xht5 t5 vddaon vss sg13g2_tiehi
.ends
