* Quadrature mixer outputs as the section sees them. diff_i and diff_q carry each channel's
* differential source voltage. Every pin sits at 0.9 V behind 4 kOhm with 1 pF to vss.
.subckt mixer_source diff_i diff_q inp_i inn_i inp_q inn_q vss
vcm cm vss dc 0.9
eplus_i src_p_i cm diff_i vss 0.5
eminus_i src_n_i cm diff_i vss -0.5
eplus_q src_p_q cm diff_q vss 0.5
eminus_q src_n_q cm diff_q vss -0.5
rp_i src_p_i inp_i 4k
rn_i src_n_i inn_i 4k
rp_q src_p_q inp_q 4k
rn_q src_n_q inn_q 4k
cp_i inp_i vss 1p
cn_i inn_i vss 1p
cp_q inp_q vss 1p
cn_q inn_q vss 1p
.ends mixer_source

* The section between its mixer and a 1 pF per side load, enable and wide through 1 kOhm.
* The 4 MHz benches tie wide_drive to vss.
.subckt section diff_i diff_q enable_drive wide_drive outp outn vdd vss
xsource diff_i diff_q inp_i inn_i inp_q inn_q vss mixer_source
xdut inp_i inn_i inp_q inn_q outp outn enable wide vdd vss cutwater_image
renable enable_drive enable 1k
rwide wide_drive wide 1k
cload_p outp vss 1p
cload_n outn vss 1p
.ends section
