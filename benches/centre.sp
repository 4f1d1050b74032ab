* centre: notch centre over the cap codes at dac midscale
.include chain.sp

vsrc emf 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f centre_on.txt centre_off.txt

* the loop counter lives in the const plot, set before any analysis makes a plot of its own
let code = 0

* notch off, once: with en low every bank switch is open whatever the cap code
alter venu dc = 0
ac lin 241 4.4e9 6.8e9
wrdata centre_off.txt v(bufout)
alter venu dc = 1

* every cap code, notch on
while code < 32
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alter vc0u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vc1u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vc2u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vc3u dc = bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alter vc4u dc = bit

  ac lin 241 4.4e9 6.8e9
  wrdata centre_on.txt v(bufout)

  let code = code + 1
end

* cap code 0 again, notch on
alter vc0u dc = 0
alter vc1u dc = 0
alter vc2u dc = 0
alter vc3u dc = 0
alter vc4u dc = 0
ac lin 241 4.4e9 6.8e9
wrdata centre_on.txt v(bufout)
.endc

.end
