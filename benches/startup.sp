* startup: tail current after a supply ramp against its operating point
.include chain.sp

vsrc emf 0 dc 0

.control
save v(vdd) @n.xdut.xnotch.xtank.xpair1.nsg13_lv_nmos[ids] @n.xdut.xnotch.xtank.xpair2.nsg13_lv_nmos[ids]

op
let tail_op = (@n.xdut.xnotch.xtank.xpair1.nsg13_lv_nmos[ids] + @n.xdut.xnotch.xtank.xpair2.nsg13_lv_nmos[ids])*1e6
echo tail_op_ua = $&tail_op

* ramp vdd from zero; the run is dc after the ramp, so the steps are long
let supply = v(vdd)
alter @vsup[pwl] = [ 0 0 1u $&supply ]
tran 20n 10u 0 50n
let tail = (@n.xdut.xnotch.xtank.xpair1.nsg13_lv_nmos[ids] + @n.xdut.xnotch.xtank.xpair2.nsg13_lv_nmos[ids])*1e6
let last = length(tail) - 1
let tail_end = tail[last]
echo tail_end_ua = $&tail_end
.endc

.end
