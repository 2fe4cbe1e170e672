ductrim-ldo trim DAC's carry steps: the input offset at seven codes, from which every step of the search follows
.include ../spice/ldo_core.sp
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
* --- one DC sweep of x walks the codes and the input: 33 points of inp (0.580..0.612 V, 1 mV apart) a code, up
* for even sel and down for odd sel so that inp never jumps (a jump would force a new operating point)
vx x 0 0
bsel sel 0 v = floor(v(x)/33 + 1e-3)
binp inp_s 0 v = 0.58 + 0.001*(v(x) - 33*v(sel) + (v(sel) - 2*floor(v(sel)/2 + 1e-3))*(32 - 2*(v(x) - 33*v(sel))))
rinp inp_s inp 2k                 ; the input selector's on-resistance
* --- trim code: the seven codes in the order of sel (0..6), each bit from the code, through kit buffers
bcode code 0 v = pwl(v(sel), 0,31, 1,32, 2,33, 3,34, 4,36, 5,40, 6,48)
bb0 b0s 0 v = {vdd_aon}*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.01))
bb1 b1s 0 v = {vdd_aon}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bb2 b2s 0 v = {vdd_aon}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bb3 b3s 0 v = {vdd_aon}*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))
bb4 b4s 0 v = {vdd_aon}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
bb5 b5s 0 v = {vdd_aon}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))
xbt0 t0 b0s vddaon 0 sg13g2_buf_1
xbt1 t1 b1s vddaon 0 sg13g2_buf_1
xbt2 t2 b2s vddaon 0 sg13g2_buf_1
xbt3 t3 b3s vddaon 0 sg13g2_buf_1
xbt4 t4 b4s vddaon 0 sg13g2_buf_1
xbt5 t5 b5s vddaon 0 sg13g2_buf_1
xcore vin 0 vddaon vin 0 inp vref vin out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
xbuf vin 0 out gate pb vin 0 vin ldo_buffer
xpass vin gate vout ldo_pass
rl vout 0 1meg
xlatch vin 0 out dio 0 q ldo_latch
xss vin 0 ss iss 0 0 ldo_softstart
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(inp) v(vref) v(out) v(dio) v(code) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vddaon)
* the seven codes at this corner's temperature (1 mV points: out - dio is linear between them)
dc vx 0 230 1
wrdata dac_steps.dat v(inp) v(vref) v(out) v(dio) v(code) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vddaon)
.endc
.end
