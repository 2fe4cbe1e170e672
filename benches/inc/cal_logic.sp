* ldo_cal_logic: rtl/ldo_cal.sv co-simulated in Icarus (d_cosim), the logic's stand-in in the benches
* Needs `make cosim` (rtl/build.mk) first: it reads build/rtl/ldo_cal_cosim.vvp.
.subckt ldo_cal_logic vddaon vss clk rst_n en cmp vok on cal ssh ssr stb
+ t0 t1 t2 t3 t4 t5 cal_done vaon=1.2

* --- inputs: one threshold at half the AON supply (in_low = in_high: no undefined band);
* 10 ps, against the 1 ns default, so the logic sees the edge when it crosses.
aib [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(cmp vss) %vd(vok vss)]
+ [d_clk d_rst_n d_en d_cmp d_vok] cal_adc
.model cal_adc adc_bridge in_low={vaon/2} in_high={vaon/2} rise_delay=10p fall_delay=10p

* The logic. Vector bits map MSB first: i = {clk rst_n en cmp vok},
* o = {on cal ssh ssr stb trim5..trim0 cal_done} (rtl/ldo_cal_cosim.sv).
* delay = 50 ps stands for clock-to-output of the flops (the RTL has none).
* The path is the project root through signoff's $ROOT: signoff links the file into
* the run folder (./cosimNNN in run.sp). Plain ngspice passes the string unexpanded and
* lowercased ("$root/build/..."), relative to its cwd: there, run from a folder that
* holds a symlink named '$root' to the project root.
acal [d_clk d_rst_n d_en d_cmp d_vok]
+ [d_on d_cal d_ssh d_ssr d_stb d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] cal_vlog
.model cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_cal_cosim.vvp"]
+ delay=50p

* Outputs: 0 / vaon with 100 ps ramps into the buffers, which give the real edges.
aob [d_on d_cal d_ssh d_ssr d_stb d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_done]
+ [b_on b_cal b_ssh b_ssr b_stb b_t0 b_t1 b_t2 b_t3 b_t4 b_t5 b_done] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vaon} out_undef={vaon/2}
+ t_rise=100p t_fall=100p

* Kit buffers (transistor netlists) on the always-on supply.
xbon  on       b_on   vddaon vss sg13g2_buf_1
xbcal cal      b_cal  vddaon vss sg13g2_buf_1
xbssh ssh      b_ssh  vddaon vss sg13g2_buf_1
xbssr ssr      b_ssr  vddaon vss sg13g2_buf_1
xbstb stb      b_stb  vddaon vss sg13g2_buf_1
xbt0  t0       b_t0   vddaon vss sg13g2_buf_1
xbt1  t1       b_t1   vddaon vss sg13g2_buf_1
xbt2  t2       b_t2   vddaon vss sg13g2_buf_1
xbt3  t3       b_t3   vddaon vss sg13g2_buf_1
xbt4  t4       b_t4   vddaon vss sg13g2_buf_1
xbt5  t5       b_t5   vddaon vss sg13g2_buf_1
xbdon cal_done b_done vddaon vss sg13g2_buf_1
.ends ldo_cal_logic

