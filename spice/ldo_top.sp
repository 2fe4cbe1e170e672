* ldo_top: the regulator macro: the drawn core (bias, error amplifier, trim DAC), the other analog blocks and the
* level shifters; every logic-facing port at always-on (VDDAON) levels. Hand-written; IHP SG13G2.
.subckt ldo_top vin vss vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fbs
* --- 1.2 V controls up to VIN levels
xls_on vin vddaon vss on on_h on_hb ldo_lsup
xls_cal vin vddaon vss cal cal_h cal_hb ldo_lsup
xls_ssh vin vddaon vss ssh ssh_h ssh_hb ldo_lsup
xls_ssr vin vddaon vss ssr ssr_h ssr_hb ldo_lsup
xls_stb vin vddaon vss stb clk_h clk_hb ldo_lsup
* --- the core: inp from the input selector, inn = VREF, ss from the soft-start
xcore vin vss vddaon on_h cal_hb inp vref ss out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
* --- feedback: divider, input selector (VREF on inp while calibrating)
* The divider's tap fb and the selector's input fbs are two pins, joined outside: the loop bench opens the loop
* there for injection, every other instance joins them.
xdiv vout fb vss ldo_divider
xinsel vin vss fbs vref inp cal_h cal_hb ldo_insel
* --- output stage: follower buffer, pass device and its minimum load
xbuf vin vss out gate pb cal_h cal_hb ldo_buffer
xpass vin gate vout ldo_pass
xbleed vin vout vss pb ldo_bleed
* --- soft-start ramp
xss vin vss ss iss ssh_hb ssr_h ldo_softstart
* --- calibration comparator: out against dio, result down to 1.2 V
xlatch vin vss out dio clk_h q ldo_latch
xls_cmp vin vddaon vss q cmp ldo_lsdn
* --- VIN good
xuvlo vin vss vref on_h pb vok_h ldo_uvlo
xls_vok vin vddaon vss vok_h vok ldo_lsdn
* --- estimated wire loads (schematic runs): the pass gate runs across the pass array (~0.5 mm of Metal2,
* ~60 fF), fb and out run between blocks (~20 fF each), the controls ~10 fF each
cw_gate gate vss 60f
cw_fb fbs vss 20f
cw_out out vss 20f
cw_inp inp vss 20f
cw_clk clk_h vss 10f
cw_cal cal_h vss 10f
cw_calb cal_hb vss 10f
.ends
