* series r-l-c notch with ideal elements, a stand-in for the chain's notch
* centre 1/(2 pi sqrt(2n * 0.4p)) = 5.6270 GHz at cap code 0
.subckt notch_rlc x vss en c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 vdd
.param gon=1e3 goff=1e-12
lnotch x a 2n
cbase a b 0.4p

* cap bits of 2 fF units, each behind a conductance set by its code pin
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

* residual of 1 ohm at dac code 40, 0.5 ohm more for every code away from it
bdac b m i = v(b,m) / (1 + 0.5*abs((v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/v(vdd) - 40))
bsen m vss i = v(m,vss) * (goff + gon*v(en)/v(vdd))
.ends notch_rlc
