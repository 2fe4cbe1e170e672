ductrim-ldo bias start-up: the beta-multiplier bias (with its Vbe/R loop) from a VIN ramp of tramp, enabled
* The core (bias, error amplifier, trim DAC at code 32) with on_h following VIN, as when the logic has set "on"
* before VIN arrives. ibias is the bias's flat output idac (it needs both loops running), seen through a 0 V probe
* source between the bias and the trim DAC. Param tramp (s). Writes bias_start.dat for ldomeas. Also prints the
* soft-start current iss at the end of the run (finding R8: flat over process and temperature), through a second probe,
* with the soft-start held in reset (ss at 0 V, where the ramp starts).
.include inc/run_ties.sp
.param tramp=10u
vvin vin_s 0 pwl(0 0 {tramp} {vdd})
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbias vin 0 vin pb pc nb nc iss idac ldo_bias
vprobe idac idac_d 0
xota vin 0 vref vref vin out dio fold_d fold_o pb pc nb nc vin ldo_ota
xdac vddaon 0 fold_d fold_o idac_d t0 t1 t2 t3 t4 t5 ldo_trimdac
vpiss iss iss_d 0
xss vin 0 ss iss_d vin vin ldo_softstart
.option method=gear rshunt=1e12 cshunt=1e-16
.save v(vin) i(vprobe) i(vpiss)
.tran 10n {tramp + 30u} 0 {tramp/200}
.control
set num_threads=1
run
let ibias = i(vprobe)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata bias_start.dat v(vin) ibias
* the least final current that counts as a running bias: 85% of idac's 1 uA nominal (0.99-1.07 uA at the corners);
* with only one of the two loops running, idac is 0.2-0.75 uA
echo "i_on = 8.5e-07" > bias_start.par
let iss_end = 1e9*i(vpiss)[length(time)-1]
echo "iss_na = $&iss_end"
.endc
.end
