ductrim-ldo power-up with VDDAON absent: VIN ramps with the always-on domain at 0 V, no load
* Every control of the macro comes from VDDAON, which is absent: the VIN-side controls must sit in their safe state
* (bias off, pass gate at VIN, soft-start held at 0, strobe low) from the first volt of VIN, and VOUT stay near 0.
.include ../spice/ldo_top.sp
.include ../spice/ldo_core.sp
.include inc/run_ties.sp
.param tramp=10u
.csparam tramp={tramp}
* --- VIN ramp through 0.1 ohm with its 1 uF input capacitor
vvin vin_s 0 pwl(0 0 {tramp} {vdd})
rvin vin_s vin 0.1
lcin vin cin1 1n
rcin cin1 cin2 0.01
cin cin2 0 1u
vvref vref_s 0 0.6
rvref vref_s vref 1k
* --- VDDAON absent: its source at 0 V through 1 ohm; the logic's drivers (tie cells) on it
vvaon vaon_s 0 0
rvaon vaon_s vddaon 1
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb ldo_top
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbcmp cmpb cmp vddaon 0 sg13g2_buf_1
xbvok vokb vok vddaon 0 sg13g2_buf_1
* --- output: 1 uF with 10 mohm ESR and 0.5 nH, no load
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u

.option method=gear reltol=1e-4
.save v(vin) v(vout) v(xldo.gate) v(xldo.on_h) v(xldo.cal_h) v(xldo.cal_hb) v(xldo.ssh_h) v(xldo.ssh_hb)
+ v(xldo.ssr_h) v(xldo.ssr_hb) v(xldo.clk_h) v(xldo.clk_hb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* the ramp and 20% of its length after it, in steps of at most 1/200 of the ramp and 0.5 us: with 5 us steps on the
* 1 ms ramp two seeds at -40 C stopped at the bias's HBT ("timestep too small", VIN near 0.5 V)
let tstop = 1.2 * tramp
let tmax = min(tramp / 200, 0.5u)
tran $&tmax $&tstop 0 $&tmax
wrdata aon_powerup.dat v(vin) v(vout) v(xldo.on_h) v(xldo.cal_h) v(xldo.cal_hb) v(xldo.ssh_h)
+ v(xldo.ssh_hb) v(xldo.ssr_h) v(xldo.ssr_hb) v(xldo.clk_h) v(xldo.clk_hb)
echo "t_stop = $&tstop" > aon_powerup.par
* where VOUT rests for as long as VDDAON stays away (on the 10 us ramp's run; the level does not depend on the
* ramp): the same ramp again with the output capacitor at 10 pF, so that VOUT reaches the level where the pass's
* leakage meets the divider and the hold within the run (an operating point with VIN up and VDDAON absent did not
* converge)
if tramp < 100u
  alter cout 10p
  tran $&tmax $&tstop 0 $&tmax
  let vout_dc = v(vout)[length(time) - 1]
  let gate_dc = v(vin)[length(time) - 1] - v(xldo.gate)[length(time) - 1]
  echo "dc_vout_v = $&vout_dc" >> aon_powerup.par
  echo "dc_gate_drop_v = $&gate_dc" >> aon_powerup.par
end
.endc
.end
