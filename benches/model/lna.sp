* lna with its next stages and no notch at the cascode source
.include ../levels.sp
xlna rfin rfout x vdd 0 vb_lna vb_cas lna
xbuf rfout bufout vddb 0 vb_buf buffer
xmix rfout vddm 0 vb_mix mixer_iq

* wire estimates of the top level
cwire_x x 0 {cwire_x}
cwire_out rfout 0 {cwire_out}

* source and load, noiseless; the notch's dc draw at x stands in as a current
rsrc emf rfin 50 noisy=0
rload bufout 0 50 noisy=0
vsrc emf 0 dc 0 ac 1
iinj 0 x dc {i_x} ac 0

* noiseless end at x for the noise runs, open unless altered
rterm x xterm {r_term} noisy=0
cterm xterm 0 {c_term}

vsup vdd 0 {vdd}
vsupb vddb 0 {vddb}
vsupm vddm 0 {vdd}

rb_lna vb_lna vbs_lna 50
rb_cas vb_cas vbs_cas 50
rb_buf vb_buf vbs_buf 50
rb_mix vb_mix vbs_mix 50
vbs_lna vbs_lna 0 {vb_lna_v}
vbs_cas vbs_cas 0 {vb_cas_v}
vbs_buf vbs_buf 0 {vb_buf_v}
vbs_mix vbs_mix 0 {vb_mix_v}
