* test chain for the noise bench: the r-l-c notch with noisy resistors where the project's groups sit
* at node rfin the 50 ohm source is noiseless and every noisy resistor is a shunt, so the notch's
* reactance cancels out of the input-referred noise: F = 1 + (T / 290 K) 50 ohm (G_load + G_tank + G_dac)
.include notch_rlc.sp

.subckt noise_lna rfin vss
xrl rfin vss noise_load
.ends noise_lna

.subckt noise_load a b
r1 a b 200
.ends noise_load

* 100 ohm in the tank and 400 ohm in the dac, each behind a noiseless switch closed by en
.subckt noise_notch x vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd
xtank x vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd noise_tank
xdac x vss en vdd noise_dac
.ends noise_notch

.subckt noise_tank x vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd
xrlc x vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd notch_rlc
rt x t 100
bt t vss i = v(t,vss) * (1e-12 + 1e3*v(en)/v(vdd))
.ends noise_tank

.subckt noise_dac x vss en vdd
rd x t 400
bd t vss i = v(t,vss) * (1e-12 + 1e3*v(en)/v(vdd))
.ends noise_dac

.subckt noise_top rfin vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd
xlna rfin vss noise_lna
xnotch rfin vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd noise_notch
.ends noise_top

xdut rfin 0 en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd noise_top
rsrc emf rfin 50 noisy=0
rout rfin bufout 1u noisy=0
vsup vdd 0 {vdd}

venu enu 0 dc 1
een en 0 enu 0 {vdd}
vc0u c0u 0 dc 0
ec0 c0 0 c0u 0 {vdd}
vc1u c1u 0 dc 0
ec1 c1 0 c1u 0 {vdd}
vc2u c2u 0 dc 0
ec2 c2 0 c2u 0 {vdd}
vc3u c3u 0 dc 0
ec3 c3 0 c3u 0 {vdd}
vc4u c4u 0 dc 1
ec4 c4 0 c4u 0 {vdd}
vd0u d0u 0 dc 0
ed0 d0 0 d0u 0 {vdd}
vd1u d1u 0 dc 0
ed1 d1 0 d1u 0 {vdd}
vd2u d2u 0 dc 0
ed2 d2 0 d2u 0 {vdd}
vd3u d3u 0 dc 0
ed3 d3 0 d3u 0 {vdd}
vd4u d4u 0 dc 0
ed4 d4 0 d4u 0 {vdd}
vd5u d5u 0 dc 1
ed5 d5 0 d5u 0 {vdd}
