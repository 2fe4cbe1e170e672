* ldo_core: the drawn core: bias, error amplifier and trim DAC
.subckt ldo_core vin vss vddaon on_h cal_hb inp inn ss out dio pb iss t0 t1 t2 t3 t4 t5
xbias vin vss on_h pb pc nb nc iss idac ldo_bias
xota vin vss inp inn ss out dio fold_d fold_o pb pc nb nc cal_hb ldo_ota
xdac vddaon vss fold_d fold_o idac t0 t1 t2 t3 t4 t5 ldo_trimdac
.ends
