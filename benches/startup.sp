* startup: dac output current after power-up from zero against its operating point
.include chain.sp

vsrc emf 0 dc 0

.control
* output devices of the dac, read from this run's netlist; where there is none, the script puts an error
* line in the log, which voids the run
set outputs = ( `python3 $ROOT/gienotch/spice.py cells.spice notch_dac xdut.xnotch.xdac` )
save $outputs

op
let tail = 0
foreach output $outputs
  let tail = tail + $output
end
let tail_op = tail*1e6
echo tail_op_ua = $&tail_op

* power-up from zero
* supplies, bias pins and code pins ramp from 0 over 1 us, as the chip sees them, and en rises at 2 us
* the code pins are fixed gains on their unit sources, so the unit sources are the ones ramped
foreach source vsup vsupb vsupm vbs_lna vbs_cas vbs_pair vbs_dac vbs_buf vbs_mix vc0u vc1u vc2u vc3u vc4u vd0u vd1u vd2u vd3u vd4u vd5u
  let level = @{$source}[dc]
  alter @{$source}[pwl] = [ 0 0 1u $&level ]
end
alter @venu[pwl] = [ 0 0 2u 0 2.01u 1 ]

* uic starts every node at zero, which is the solution at t = 0 with every source at zero
tran 20n 12u 0 50n uic
let tail = 0
foreach output $outputs
  let tail = tail + $output
end
let tail = tail*1e6
meas tran tail_en_low_ua find tail at=1.9u
meas tran tail_end_ua find tail at=11u
.endc

.end
