* noise: noise figure over the band, notch on and off
.include chain.sp

vsrc emf 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* notch on
noise v(bufout) vsrc lin 171 3.1e9 4.8e9 1
setplot noise1
wrdata noise_on.txt inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_on_parts.txt

* notch off
alter venu dc=0
noise v(bufout) vsrc lin 171 3.1e9 4.8e9 1
setplot noise3
wrdata noise_off.txt inoise_spectrum onoise_spectrum
setplot noise4
print all > noise_off_parts.txt
.endc

.end
