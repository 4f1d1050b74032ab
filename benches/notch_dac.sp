* notch_dac: tail current against code, the dac fed by its reference and loaded by the tank's pair devices
.include ../circuits/notch_ref.sp
xdac dac_tail vdd 0 en d0 d1 d2 d3 d4 d5 iref notch_dac
xref iref vdd 0 en vb_dac vg notch_ref

vsup vdd 0 {vdd}

* pair devices of the tank at their bias, gates at vb_pair, drains at the cascode source level and at vdd
* the fixed cascode gate holds the cascode source near 0.49 v at every corner; 37 ohm is its 1/gm plus the coil's dc loss
vx xs 0 0.49
rx xs a 37
rb vdd b 4.25
vbp vbs 0 0.82
rbp vbs vg 50
xpair1 a vg pair_tail 0 sg13_lv_nmos w=68u l=0.13u ng=8
xpair2 b vg pair_tail 0 sg13_lv_nmos w=68u l=0.13u ng=8
vtail pair_tail dac_tail 0

* reference bias pins through 50 ohm as in the chain
rb_dac vb_dac vbs_dac 50
vbs_dac vbs_dac 0 0.6

* code pins, each a unit source scaled to a cmos level through 50 ohm
venu enu 0 dc 1
een ens 0 enu 0 {vdd}
ren ens en 50
vd0u d0u 0 dc 0
ed0 d0s 0 d0u 0 {vdd}
rd0 d0s d0 50
vd1u d1u 0 dc 0
ed1 d1s 0 d1u 0 {vdd}
rd1 d1s d1 50
vd2u d2u 0 dc 0
ed2 d2s 0 d2u 0 {vdd}
rd2 d2s d2 50
vd3u d3u 0 dc 0
ed3 d3s 0 d3u 0 {vdd}
rd3 d3s d3 50
vd4u d4u 0 dc 0
ed4 d4s 0 d4u 0 {vdd}
rd4 d4s d4 50
vd5u d5u 0 dc 0
ed5 d5s 0 d5u 0 {vdd}
rd5 d5s d5 50

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f dac.txt
save i(vtail) v(d0u) v(d1u) v(d2u) v(d3u) v(d4u) v(d5u)

* codes 0 to 63, then 0 again
let step = 0
while step < 65
  let rest = step - 64*floor(step/64)
  let bit = rest - 2*floor(rest/2)
  alter vd0u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vd1u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vd2u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vd3u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vd4u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vd5u dc = bit

  op
  let itail = i(vtail)
  let code = v(d0u) + 2*v(d1u) + 4*v(d2u) + 8*v(d3u) + 16*v(d4u) + 32*v(d5u)
  wrdata dac.txt code itail
  let step = step + 1
end

.endc

.end
