* ac: gain and input match over the band, notch on
.include chain.sp

vsrc emf 0 dc 0 ac 1

.control
ac lin 171 3.1e9 4.8e9

set wr_singlescale
set wr_vecnames
wrdata ac.txt v(emf) v(rfin) v(bufout)
.endc

.end
