.model cutwater_fit cutwater_image
+ c_out=1.000000e-18
+ g_damp=1.000000e+00
+ gm_loop=1.000000e-12
+ gm_in=2.000000e+00
+ c_int=1.000000e-12
+ g_int=1.000000e+00
+ k3=2.000000e-01
