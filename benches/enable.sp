* enable: en rises with the codes set and no input, dac code 63 at cap code 0
.include chain.sp

vsrc emf 0 dc 0

.control
* trap keeps a 6 ghz ring undamped; gear at these steps would damp a burst and hide it
option method=trap
set wr_singlescale
set wr_vecnames

* output devices of the dac, read from this run's netlist; where there is none, the script puts an error
* line in the log, which voids the run
set outputs = ( `python3 $ROOT/gienotch/spice.py cells.spice notch_dac xdut.xnotch.xdac` )
save $outputs v(en) v(xdut.xnotch.a) v(xdut.xnotch.b) v(xdut.xnotch.tail)

* strongest tail on the least stable bank
alter vc4u dc = 0
alter vd0u dc = 1
alter vd1u dc = 1
alter vd2u dc = 1
alter vd3u dc = 1
alter vd4u dc = 1
alter vd5u dc = 1

* final values, en high
op
let tail = 0
foreach output $outputs
  let tail = tail + $output
end
let tail_op = tail*1e6
echo tail_op_ua = $&tail_op
let tail_op_v = v(xdut.xnotch.tail)
echo tail_op_v = $&tail_op_v

* en low until 20 ns, then a 100 ps edge
* ngspice starts a transient from the dc value of a source, not from its pwl at zero, so dc goes to 0
alter @venu[pwl] = [ 0 0 20n 0 20.1n 1 ]
alter venu dc = 0

* the start, at a step that resolves 6 ghz while the reference, the dac and the tail move fastest
tran 30p 130n 0 30p
wrdata enable_start.txt v(en) v(xdut.xnotch.a) v(xdut.xnotch.b)

* the whole run for the settling; trap does not damp a ring at any step, but above about a period
* it slows the growth of one, and at 1 ns the burst of the first circuit never grew at all
tran 250p 1.53u 0 250p
let tail = 0
foreach output $outputs
  let tail = tail + $output
end
wrdata enable_settle.txt v(en) v(xdut.xnotch.a) v(xdut.xnotch.b) v(xdut.xnotch.tail) tail
.endc

.end
