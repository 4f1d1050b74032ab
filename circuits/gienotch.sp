* gienotch top: lna with the notch at its cascode source, test buffer on the output
.subckt gienotch rfin rfout bufout vdd vddb vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vb_lna vb_cas vb_pair vb_dac vb_buf
xlna rfin rfout x vdd vss vb_lna vb_cas lna
xnotch x vdd vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vb_pair vb_dac vb_cas notch
xbuf rfout bufout vddb vss vb_buf buffer

* wire loads, estimates
cwire_x x vss 15f
cwire_out rfout vss 20f
.ends gienotch
