* dac: tail current against dac code, loaded by the tank at its bias
.include chain.sp

vsrc emf 0 dc 0

* a second notch from its parts, with an ammeter in the tail
* its x copies the chain's own x, so the tank sits at the chain's bias at every corner
exhold xhold 0 xdut.x 0 1
xl1 xhold a coil l=2.0n
xtank a b tank_tail vdd 0 en c0 c1 c2 c3 c4 vb_pair notch_tank
xl2 b vdd coil l=2.0n
vtail tank_tail dac_tail 0
xdac dac_tail vdd 0 en d0 d1 d2 d3 d4 d5 vb_dac notch_dac

.control
set wr_vecnames
set appendwrite
shell rm -f dac.txt
save i(vtail)

* codes 0 to 63, then 0 again
let code = 0
while code < 65
  let rest = code - 64*floor(code/64)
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
  wrdata dac.txt itail
  let code = code + 1
end

.endc

.end
