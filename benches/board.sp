* supplies, rf source and loads, and bias pins of the chain, shared by its variants
* supplies
vsup vdd 0 {vdd}
vsupb vddb 0 {vddb}
vsupm vddm 0 {vdd}

* source and loads, both noiseless; the noise figure refers the output noise to a 290 k source by calculation
rsrc emf rfin 50 noisy=0
rload bufout 0 50 noisy=0
xmix rfout vddm 0 vb_mix mixer_iq

rb_lna vb_lna vbs_lna 50
rb_cas vb_cas vbs_cas 50
rb_pair vb_pair vbs_pair 50
rb_dac vb_dac vbs_dac 50
rb_buf vb_buf vbs_buf 50
rb_mix vb_mix vbs_mix 50
vbs_lna vbs_lna 0 {vb_lna_v}
vbs_cas vbs_cas 0 {vb_cas_v}
vbs_pair vbs_pair 0 {vb_pair_v}
vbs_dac vbs_dac 0 {vb_dac_v}
vbs_buf vbs_buf 0 {vb_buf_v}
vbs_mix vbs_mix 0 {vb_mix_v}
