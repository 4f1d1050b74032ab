* dac: output current of the chain's own dac against code
.include chain.sp

vsrc emf 0 dc 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f dac.txt

* direct newton from the zero start never converges on the chain, so each op goes straight to gmin
* stepping, which saves about a third of the run time and gives the same point
option noopiter

* output devices of the dac, read from this run's netlist; where there is none, the script puts an error
* line in the log, which voids the run
set outputs = ( `python3 $ROOT/gienotch/spice.py cells.spice notch_dac xdut.xnotch.xdac` )
save $outputs v(d0u) v(d1u) v(d2u) v(d3u) v(d4u) v(d5u)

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
  let itail = 0
  foreach output $outputs
    let itail = itail + $output
  end
  let code = v(d0u) + 2*v(d1u) + 4*v(d2u) + 8*v(d3u) + 16*v(d4u) + 32*v(d5u)
  wrdata dac.txt code itail
  let step = step + 1
end
.endc

.end
