# Design notes

Each entry is a failure met while designing, with its cause and the change that fixed it.

## Coil Q rose with frequency

A coil drawn as an inductor with one series resistor has a Q that grows in proportion to
frequency, so no single resistor holds Q = 5 from 3 to 6.5 GHz. A branch of a resistor in
parallel with a small inductor was added in series. Its loss rises with frequency and holds Q
between 4.93 and 5.04 over that range, while the effective inductance falls by 8 % from 3 to
6.5 GHz (an ngspice .ac run of the coil alone).

## Kit transistors are subcircuits

An instance `m1 ... sg13_lv_nmos` stops ngspice with "could not find a valid modelname". The
kit's MOS models are subcircuits around the PSP model, so every transistor is an `x` instance,
and its operating point is read as `@n.xNAME.nsg13_lv_nmos[gm]`.
