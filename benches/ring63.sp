* ring63: chain at dac code 63 after an input kick, cap codes 0, 16 and 31, against the notch off
.include chain.sp

vsrc emf 0 dc 0 pulse(0 0.1 1n 5p 5p 10p 1)

.control
* trap keeps an undamped ring undamped; gear at these steps damps it and would hide an oscillation
option method=trap
set wr_singlescale
set wr_vecnames
save v(bufout)

alter vd0u dc = 1
alter vd1u dc = 1
alter vd2u dc = 1
alter vd3u dc = 1
alter vd4u dc = 1
alter vd5u dc = 1

* notch off, the chain's own response to the kick
alter venu dc = 0
tran 10p 40n 0 10p
wrdata ring63_off.txt v(bufout)
alter venu dc = 1

* cap code 0
alter vc4u dc = 0
tran 10p 40n 0 10p
wrdata ring63_c0.txt v(bufout)

* cap code 16
alter vc4u dc = 1
tran 10p 40n 0 10p
wrdata ring63_c16.txt v(bufout)

* cap code 31
alter vc0u dc = 1
alter vc1u dc = 1
alter vc2u dc = 1
alter vc3u dc = 1
tran 10p 40n 0 10p
wrdata ring63_c31.txt v(bufout)
.endc

.end
