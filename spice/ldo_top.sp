* ldo_top: the regulator macro: the drawn core (bias, error amplifier, trim DAC), the other analog blocks and the
* level shifters; every logic-facing port at always-on (VDDAON) levels. Hand-written; IHP SG13G2.
.subckt ldo_top vin vss vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fbs
* --- VDDAON good: while it is not, every control is forced to its IDLE state (bias off, pass gate at VIN
* through cal, soft-start held at 0, strobe low); the buffer also holds the gate while the bias
* delivers no current (holdb_h low)
xaon vin vddaon vss vout bk aob_h holdb_h ldo_aon
* --- 1.2 V controls up to VIN levels (fhi, flo: the forced state)
xls_on vin vddaon vss on on_h on_hb vss aob_h ldo_lsup
xls_cal vin vddaon vss cal cal_h cal_hb aob_h vss ldo_lsup
xls_ssh vin vddaon vss ssh ssh_h ssh_hb vss aob_h ldo_lsup
xls_ssr vin vddaon vss ssr ssr_h ssr_hb aob_h vss ldo_lsup
xls_stb vin vddaon vss stb clk_h clk_hb vss aob_h ldo_lsup
* --- the core: inp from the input selector, inn = VREF, ss from the soft-start
xcore vin vss vddaon on_h cal_hb inp vref ss out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
* --- feedback: divider, input selector (VREF on inp while calibrating)
* The divider's tap fb and the selector's input fbs are two pins, joined outside: the loop bench opens the loop
* there for injection, every other instance joins them.
xdiv vout fb vss ldo_divider
xinsel vin vss fbs vref inp cal_h cal_hb ldo_insel
* --- output stage: follower buffer, pass device and its minimum load
xbuf vin vss out gate pb cal_h cal_hb holdb_h ldo_buffer
xpass vin gate vout ldo_pass
xbleed vin vout vss pb ldo_bleed
* --- soft-start ramp
xss vin vss ss iss ssh_hb ssr_h ldo_softstart
* --- calibration comparator: out against dio, result down to 1.2 V
xlatch vin vss out dio clk_h q ldo_latch
xls_cmp vin vddaon vss q cmp ldo_lsdn
* --- VIN good
xuvlo vin vss vref on_h pb vok_h bk ldo_uvlo
xls_vok vin vddaon vss vok_h vok ldo_lsdn
* --- estimated wire loads (schematic runs): the pass gate runs across the pass array (~0.5 mm of Metal2,
* ~60 fF), fbs and out run between blocks (~20 fF each), the controls ~10 fF each
cw_gate gate vss 60f
cw_fb fbs vss 20f
cw_out out vss 20f
cw_inp inp vss 20f
cw_clk clk_h vss 10f
cw_cal cal_h vss 10f
cw_calb cal_hb vss 10f
* dio to the latch and fb to the selector (~0.2 mm, ~20 fF each); ss, pb and iss between the core and the
* soft-start, buffer, bleed and UVLO (~0.3 mm, ~30 fF each); aob_h to the five shifters (~0.3 mm),
* holdb_h to the buffer and bk from the UVLO (~0.2 mm each)
cw_dio dio vss 20f
cw_fbt fb vss 20f
cw_ss ss vss 30f
cw_pb pb vss 30f
cw_iss iss vss 30f
cw_aob aob_h vss 30f
cw_hold holdb_h vss 20f
cw_bk bk vss 20f
.ends
