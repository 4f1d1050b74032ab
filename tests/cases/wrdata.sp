* wrdata layout: v(rfin) = 1/(1 + j f/1 GHz), then with twice the capacitance
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50
c1 rfin 0 3.183098862e-12
.control
set wr_singlescale
set wr_vecnames
ac lin 3 0.5e9 1.5e9
let gain = mag(v(rfin))
wrdata wrdata_ac.txt v(emf) v(rfin) gain
set appendwrite
alter c1 = 6.366197724e-12
ac lin 3 0.5e9 1.5e9
let gain = mag(v(rfin))
wrdata wrdata_ac.txt v(emf) v(rfin) gain
unset appendwrite
noise v(rfin) vsrc lin 3 0.5e9 1.5e9
setplot previous
wrdata wrdata_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
