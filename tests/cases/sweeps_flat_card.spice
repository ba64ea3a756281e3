.model cutwater_fit cutwater_image
+ r1=1.200000e+04
+ c1=5.200000e-12
+ r2=2.400000e+04
+ c2=1.200000e-12
+ c_pin=2.000000e-13
+ c_mid=5.000000e-13
+ c_poly=1.700000e-13
+ r_load=1.000000e+04
+ gm_i=3.000000e-04
+ gm_q=3.000000e-04
+ c_sum=1.000000e-18
+ k3_summer=0.000000e+00
+ c_out=1.000000e-18
+ g_damp=1.000000e+00
+ gm_loop=1.000000e-12
+ gm_in=2.000000e+00
+ c_int=1.000000e-12
+ g_int=1.000000e+00
+ k3=2.000000e-01
+ g3_out=0.000000e+00
