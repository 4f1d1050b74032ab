* series r-l-c notch whose working code follows the supply and whose residual follows temperature
* centre 1/(2 pi sqrt(2n * 0.4p)) = 5.6270 GHz at cap code 0, as in notch_rlc
.subckt notch_field x vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd
.param gon=1e3 goff=1e-12
lnotch x a 2n
cbase a b 0.4p

cb0 a n0 2f
bs0 n0 b i = v(n0,b) * (goff + gon*v(c0)/v(vdd))
cb1 a n1 4f
bs1 n1 b i = v(n1,b) * (goff + gon*v(c1)/v(vdd))
cb2 a n2 8f
bs2 n2 b i = v(n2,b) * (goff + gon*v(c2)/v(vdd))
cb3 a n3 16f
bs3 n3 b i = v(n3,b) * (goff + gon*v(c3)/v(vdd))
cb4 a n4 32f
bs4 n4 b i = v(n4,b) * (goff + gon*v(c4)/v(vdd))

* 1 ohm at 27 C that rises by 1/58 a kelvin, so 2 ohm at 85 C
rres b r 1 tc1={1/58}

* the dac code is read against a fixed 1.2 V: 0.5 ohm more for every code away from 40 at 1.2 V, while at
* 1.08 V the pins read 0.9 times the code, which puts the working code at 44
bdac r m i = v(r,m) / (1m + 0.5*abs((v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/1.2 - 40))
bsen m vss i = v(m,vss) * (goff + gon*v(en)/v(vdd))
.ends notch_field
