.model cutwater_fit cutwater_image
+ c_out=1.327748e-12
+ g_damp=8.11O431e-05
+ gm_loop=5.654218e-05
