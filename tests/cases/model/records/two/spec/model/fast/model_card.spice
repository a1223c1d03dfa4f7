.model dac_fit argbiasdac_model i0=4.943660e-08 i1=9.887400e-08 i2=1.977480e-07 i3=3.954970e-07 i4=7.909950e-07 i5=1.581990e-06 i6=3.163980e-06 gain_a=1.0028924 gain_b=1.0028924 gain_c=1.0028924 g_rel=0.0136117
