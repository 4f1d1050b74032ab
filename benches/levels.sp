* bias pin levels of the chain and of the model's block benches
.param vb_lna_v=1.2
.param vb_cas_v=1.2
.param vb_pair_v=0.82
.param vb_dac_v=0.6
.param vb_buf_v=1.0
.param vb_mix_v=0.65
