* notch_tank: series resonance between the two 1.7 nH notch coils at cap codes 0 and 31
.include ../circuits/coil.sp
.include ../circuits/notch_dac.sp
.include ../circuits/notch_ref.sp

* the port stands in for the cascode source: 50 ohm at its dc level, which the fixed cascode gate holds near 0.49 v
vsup vdd 0 {vdd}
vport emf 0 dc 0.49 ac 1
rport emf x 50

xl1 x a coil l=1.7n
xdut a b tail vdd 0 en c0 c1 c2 c3 c4 vb_pair notch_tank
xl2 b vdd coil l=1.7n

* the tail dac and its reference at midscale, bias pins through 50 ohm as in the chain
xdac tail vdd 0 en d0 d1 d2 d3 d4 d5 iref notch_dac
xref iref vdd 0 en vb_dac vb_pair notch_ref
rb_pair vb_pair vbs_pair 50
vbs_pair vbs_pair 0 0.82
rb_dac vb_dac vbs_dac 50
vbs_dac vbs_dac 0 0.6

* static code pins: unit sources scaled to a cmos level
een en 0 vdd 0 1
vc0u c0u 0 dc 0
ec0 c0 0 c0u 0 {vdd}
vc1u c1u 0 dc 0
ec1 c1 0 c1u 0 {vdd}
vc2u c2u 0 dc 0
ec2 c2 0 c2u 0 {vdd}
vc3u c3u 0 dc 0
ec3 c3 0 c3u 0 {vdd}
vc4u c4u 0 dc 0
ec4 c4 0 c4u 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
ed5 d5 0 vdd 0 1

.control
save x

let found = 0
let fres = vector(2)
let step = 0
while step < 2
  alter vc0u dc = step
  alter vc1u dc = step
  alter vc2u dc = step
  alter vc3u dc = step
  alter vc4u dc = step
  ac lin 901 3.5e9 8e9

  * deepest point of |v(x)|, refined by a parabola through its neighbours
  let mag = vm(x)
  let freq = real(frequency)
  let points = length(mag)
  let best = 0
  let i = 1
  while i < points
    if mag[i] < mag[best]
      let best = i
    end
    let i = i + 1
  end
  if best > 0 & best < points - 1
    let low = mag[best - 1]
    let mid = mag[best]
    let high = mag[best + 1]
    let shift = 0.5 * (low - high) / (low - 2 * mid + high)
    let fres[step] = freq[best] + shift * (freq[1] - freq[0])
    let found = found + 1
  else
    echo Error: no series resonance inside the sweep at cap code $&step
  end
  let step = step + 1
end

* a missing resonance leaves the figures unprinted, so the row fails
if found = 2
  let f_code0_ghz = fres[0] / 1e9
  let f_code31_ghz = fres[1] / 1e9
  let fres_ratio = fres[0] / fres[1]
  echo f_code0_ghz = $&f_code0_ghz
  echo f_code31_ghz = $&f_code31_ghz
  echo fres_ratio = $&fres_ratio
end
.endc

.end
