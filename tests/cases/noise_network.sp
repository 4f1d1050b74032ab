* noise network: 25 ohm in series and 100 ohm to ground behind the chain's 50 ohm source
* inoise^2 = 4 k T (25 + 75^2/100) = 4 k T 81.25 ohm, so F = 1 + (T / 290 K) (81.25 / 50)
vsrc emf 0 dc 0 ac 1
r1 rfin out 25
r2 out 0 100
.control
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 11 3.1e9 4.8e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
