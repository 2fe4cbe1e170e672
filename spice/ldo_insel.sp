* ldo_insel: inp = vref while cal_h is high, else inp = fb. hv NMOS switches with VIN-level gates.
* The two switches are equal and driven by complementary edges (cal_h, cal_hb from one ldo_lsup), so the
* channel charge one releases into inp is largely taken back by the other as it turns on, and the
* gate-overlap kicks cancel too.
.subckt ldo_insel vin vss fb vref inp cal_h cal_hb
xsr inp cal_h vref vss sg13_hv_nmos w=1u l=0.45u        $ Ron ~2 kohm at slow_cold, VIN 2.5 V, 0.6 V passed; half the charge of 2 um
xsf inp cal_hb fb vss sg13_hv_nmos w=1u l=0.45u         $ equal to xsr for charge cancellation
.ends ldo_insel
