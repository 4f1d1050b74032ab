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

## Noise figure missed with the notch on

The first LNA (M1 of 240 um at 4.4 mA, about 0.4 pF of added gate-source cmim) gave 5.2 dB mean NF
at tt with the notch on. Toward 4.8 GHz the notch's impedance falls, so the pair's and M2's noise
reach the output, and NF reached about 9 dB at the band edge. The transconductance from the source
was raised instead: a smaller added cmim (6 by 6 um), Lg of 3.2 nH, Ls of 0.45 nH and M1 of 300 um
at 6.6 mA. The mean NF at tt is now 3.4 dB.

## Cascode source too low at the slow corners

More current through M2 pulled x down to 0.24 V at ss_hot, which left the pair almost no drain
headroom. An rppd bleed of about 270 ohm from vdd to x now carries 2.5 mA past M2, and M2 was
widened to 140 um to run at a lower current density.

## Z_x far below 33 ohm

x carries about 1 pF (M1's drain and M2's source) besides gm2, so the impedance into x at 5.5 GHz is
15.6 ohm at tt and 13.7 ohm at ff_cold, not the planned 33 ohm. A cut with 26 ohm failed the noise
row. The depth budget is therefore met by a smaller residual rather than by Z_x.

## Buffer and mixer load

The first buffer (120 um at 4.5 mA) lost 5.1 dB into 50 ohm. It was widened to 200 um at 6.6 mA
and now loses 4.1 dB. The mixer's 5 kohm gate-bias resistors each added about 0.01 to F - 1 and
were raised to about 20 kohm.

## Pair too weak

With 24 um pair devices, 75 fF coupling caps and 0.9 mA of tail, the best dip at tt was 17.5 dB
even at DAC code 63, because the loop loss was 35 to 40 ohm, not 32. The pair is now 36 um with
10 by 10 um coupling caps, and the nominal tail is about 1.2 mA.

## Replica reference did not track

A DAC reference built on a 0.13 um replica of the pair device gave 0.81 mA at ss_cold and 1.6 mA
at ff_cold, so ss_hot had no working code and ff_cold lost its centre. A beta multiplier of 1 um
devices in weak inversion narrowed the spread but did not close it (see the pending list).

## Start-up device leaked

A start-up device gated straight from vb_dac stayed on once the reference node sat near 0.2 V, and
its leakage set the current. The start-up now drives a kick node that a copy of the reference pulls
low once the reference carries current.

## Headroom of vb_pair

At vb_pair = 0.85 V the pair device on node a is in triode at ss_cold, where x is only 0.32 V. At
0.75 V the DAC is starved (tail at 0.12 V, span 2.66 at ss_hot). vb_pair is 0.82 V, with 2 um
steering switches in the DAC.

## Mirror mismatch lost a centre

With a 2 by 1 um PMOS mirror in weak inversion, one of eight mismatch samples lost the centre of
cap code 0. The mirror is now 2 um long, and all eight samples keep their centres.

## Gear damped the ringing in transients

The tones bench first gave 20 dB of rejection against 35 dB of depth in .ac. At 5 ps steps gear
integration damps an undamped 6 GHz ring with a time constant near 17 ns, which fills the notch and
would hide a failing ring. Transients now integrate with trap, at 5 ps for ring and 2 ps for tones,
where 2 ps and 1 ps agree.

## Rejection falls at a strong blocker

At tt the small-signal depth at cap code 16 is 35 dB, and the transient rejection is 36 dB with a
-50 dBm blocker, 35 dB at -40 dBm and 25 to 29 dB at -30 dBm. The pair's conductance compresses at
the blocker's swing across the tank, so the residual grows with level.

## Settle time on a ringing trace

A ringing trace dips below 10 % between its peaks, so its first fall below the threshold is no
settling. The settle time is taken at the last fall through the threshold, and a fall within the
last 2 ns of the run counts as not settled.

## DAC midscale did not follow the pair over corners

With a PTAT-over-rppd reference alone, midscale over-cancelled at ff_cold, where every cap code
lost its centre, and the working codes at ss_cold were 56 to 62, above the 55 that leaves room for
code + 8. The pair's need is nearly flat over process (1.0 mA at ff_cold, 1.05 at ss_cold) and rises
about 24 % from -20 to 85 C, while rppd moves 22 % between the ff and ss corners. The PTAT voltage
itself was 21 % higher at ff than at ss with 1 um devices, and 14 % with 4 um devices. A second loop
that holds VGS across an rppd now adds about 36 % of the current. Its VGS rises at ss as rppd does,
which cancels most of the resistor's corner. The working codes at cap codes 0, 16 and 31 are then
23 to 53 over the four corners (trim bench, one die each).

## Midscale raised by 5 % lost ff_cold

With midscale 5 % higher, ff_cold found only two of the three cap codes and the depth fell to
23.2 dB, because midscale over-cancelled again. ff_cold needs a working code of about 23 or more,
so the window over corners is about 32 codes wide, with two codes to spare at each end.

## Starved VGS loop at ss_cold

The PMOS of the VGS loop had about 0.1 V left at 1.08 V and -20 C and gave 7.4 uA instead of 10 uA.
Widening it to 16 um leaves about 0.2 V.

## Sink diode finger width

Widening the unit sinks without matching the width of the diode's fingers moved the mirror ratio by
23 %. The diode is built from fingers of exactly the unit sink's width.

## Sinks give less current at ss_cold

At ss_cold the tail sits at 0.17 V while the sink diode is at 0.33 V, so the sinks give about 13 %
less than at ff, relative to the diode. Wider or longer sinks, a series rppd in the diode and a
higher vb_pair moved every corner by about the same amount, so none was kept.

## Blocker rejection at ff_cold, three attempts

The tones bench gives 22.6 dB at ff_cold against the specification's 25 dB, where the .ac depth
at cap code 16 is 28.4 dB. Three changes to the pair were tried on the tones and trim benches and
none was kept, because each broke another corner.

| Attempt | Change | Result |
|---|---|---|
| 1 | Pair doubled to 72 um, coupling cmim 4 um, then 9 um, DAC unit current doubled | no centre at midscale at tt and ff_cold with 4 um, and with 9 um the code 16 centre fell by 300 MHz and tt trimmed only two codes (23.1 dB) |
| 2 | Coupling cmim 10 to 6 um, DAC unit current tripled, vb_pair 0.92 V, base cell 10.3 um | rejection 38.0 dB at ff_cold and 31.4 dB at tt, ff_cold trimmed codes 30, 28, 26 with 36 to 38 dB, but ss_hot found no working code up to 63 |
| 3 | Attempt 2 with vb_pair 0.86 V | ss_cold trimmed with 34.5 dB or more, ss_hot still found no working code |

The gate-coupling divider is partly cancelled by Cgd, because each gate also sees its own drain,
which swings the other way. Its ratio falls only with a smaller coupling cmim, and a smaller cmim
with more tail current raises the pair's overdrive and lowers its gate swing, which is what gave
38 dB. At ss_hot the pair device on node a then leaves saturation, since its drain sits at the
cascode source level of 0.37 to 0.39 V (VDS 0.21 V against a VDSAT of 0.24 to 0.27 V), and its gds
of 2.2 mS loads the tank beyond what any DAC code cancels. A higher DC level on node a is needed
before the more linear pair can be kept.

## DAC unit width by fingers

At the sink bias of 0.27 V a 32 um single-finger sink gave 2.66 times the current of a 16 um one,
not twice. Unit sinks are scaled by fingers of the diode's own width.

## Notch interface rework

The first cut closed the loop that the pair cancels through an impedance Z_x of about 15 ohm at
the cascode source, against about 32 ohm of loop loss with 2.0 nH coils. The chain oscillated at
ff_cold from DAC code 49, the blocker compressed the pair at -30 dBm, the working code fell by
about 15 codes from 1.08 to 1.32 V, and the a-side pair device and the DAC sinks sat within 31 mV
of triode at ss_hot. The loop oscillates once the pair's conductance exceeds its need by
1 + Re(Z_x) / R_loss, so the levers are the loop loss (coil inductance), Z_x, and how closely the
DAC's midscale follows the need. Every lever that raises the threshold also loads the cascode
source in the band, because below resonance the notch is a small reactance at x. The noise figure
at ss_hot, where cap code 16 puts the notch near 5.2 GHz, bounds them all.

The variants below were run as schematic simulations of the project's benches on working copies
of the circuits (`signoff sim` of trim, noise, centre and a code-63 kick deck). Noise figures in
the table still used the 317 K source of the first cut and read about 0.2 dB high.

| Variant | Result | Kept |
|---|---|---|
| L1 = L2 = 1.0 nH, bank, switches, pair and tail doubled | NF 5.37 dB at ss_hot; code 63 stable at ff_cold | no |
| L1 = L2 = 1.4 nH, bank scaled by 1.43 | NF 5.33 dB at ss_hot once the range was recentred | no |
| L1 = L2 = 1.7 nH, bank scaled by 1.18, pair 68 um | NF 4.63 dB at ss_hot; code 63 stable at ff_cold with working codes 33 to 38 | yes |
| Bleed raised to about 4.5 mA to raise Z_x | NF 5.14 dB at ss_hot, code 63 still oscillated at working code 27 | no |
| DAC reference raised by 19 % | working codes 24 to 28 at ff_cold, where code 63 oscillated | no |
| DAC sinks 2 um long | sink mirror error at ss_cold from -11 % to -9 % only | no |
| Sink diode cascoded by a replica of the pair at its current density | mirror error at ss_cold from -11 % to -5 % | yes |
| Pair 0.2 um long | no working code at ff, 85 C, 1.08 V | no |
| Cascode gate on its own pin at 1.08 V | working codes at ff_cold from 29 to 32 up to 33 to 36, and code 63 settles there | yes |

The kept design has 1.7 nH coils, a 68 um pair with 11 um coupling cmim, unit cells of two
2.7 um cmim and a 3.6 um switch, and a base cell of 6 um cmim. The cascode device is 260 um wide
with its gate on the new pin vb_cas (1.2 V through 50 ohm, then about 2 kohm and 10 pF on chip),
and the bleed is about 280 ohm. The DAC sinks are 32 um by 1 um, and the sink diode moved into the
reference block, cascoded by a replica of the pair device biased from vb_pair and a replica
steering switch.

The cascode gate first sat at 1.08 V, equal to the lowest supply. The review of the rework found
the a-side pair device still 36 mV from triode at ss_hot, because the wider pair's lower VGS had
raised the tail. At 1.2 V the cascode source sits near 0.55 V at every corner and the margin is
121 mV at code 32 and 132 mV at code 63 at ss_hot (166 and 173 mV at ss_cold), from an operating
point of the extracted chain. The gate then sits 0.12 V above vdd at the lowest supply, which the
thin-oxide devices take without stress. The noise figure at ss_hot fell from 4.54 to 4.31 dB with
the change, because M1 gained drain headroom.
With less loss from the a-side device the pair needed less current at every corner, and code 63
at cap code 0 no longer settled at ff_cold (working code 31). The reference's two output mirrors
were narrowed by 4 %, which puts the working codes at ff_cold back at 33, 36 and 36 and those at
ss_hot at 37, 48 and 53, and code 63 at cap code 0 settles in 10.9 ns at ff_cold (trim and ring63
runs on the extracted chain).

The replica cascode does not hold the diode's drain at the tail's level, as first planned. The
diode's gate, which is the cascode's drain, sits below the tail at tt and ff, so the replica runs
in triode and drops the diode's drain 40 to 210 mV below the tail. The sink-to-diode ratio at code
32 then runs from 1.03 at ss_cold to 1.11 at ff_cold and 1.17 at ff, 85 C, 1.32 V (review run).
It is kept because it still narrows the ratio's spread over corners: in schematic runs of working
copies the ratio relative to tt ran from 0.88 at ss_cold to 1.04 at ff_cold with a plain diode,
and from 0.95 to 1.03 with the replica. Note that en must be raised after vb_pair is present,
because with en high and vb_pair at zero the replica is off, iref rises to vdd and the dump side
of the DAC draws up to 80 mA. With en low the DAC and the reference are held off.

The budget that follows, at the 1.7 nH design point, is checked by the benches named in the
review table. The threshold is from the coil loss at 6.4 GHz (25.9 ohm for the two coils) and the
measured Re(Z_x). The pair's conductance grows about as the 0.72 power of the tail current, which
a ring at code 63 measured at ff, 85 C, 1.32 V shows, so code 63 stays stable while the working
code is 30 or more at the highest cap code centre.

| Figure | Budget |
|---|---|
| Loop loss R_loss at 6.4 GHz | about 29 ohm (coils 25.9 ohm, switches and pair output 3.5 ohm) |
| Re(Z_x), 5 to 6.5 GHz | 11.4 to 13.9 ohm over corners |
| Oscillation threshold, G over G_need | about 1.39 at 6.4 GHz, higher toward 5 GHz |
| Working codes over corners | 30 to 55, so that code 63 stays below the threshold and code + 8 exists |
| Tail current at midscale | about 1.2 mA at tt |
| Pair and sink margin to triode at ss_hot | at least 60 mV at code 32 and code 63 |
| NF at ss_hot, cap code 16 | 4.3 dB against 5.0 dB |

Extraction lowered the centres by about 10 %, because each unit cell's two inner nodes carry about
1 fF to the substrate and its open switch about 0.5 fF across. The base cell was cut from 9.7 um to
6 um cmim and the unit cmim raised to 2.7 um, which brings the extracted range back to about
4.87 to 6.23 GHz at tt.

## Extracted DAC too slow to simulate

The first DAC layout folded each unit sink into eight fingers, so the extracted array held 1,144
sink devices, 384 of them dummies, and the centre bench took 354 s of CPU at tt against about 50 s
on the schematic. Sinks are now two fingers of 16 um, in the schematic and the layout alike, and
the pair, switches and base switch use fewer, wider fingers. The extracted core holds about 680
devices.

## Extracted switches named the other way round

On the extracted DAC every steering switch had its source on the tail, because Magic names either
end of a symmetric device its drain, and the dac and startup benches refused the netlist. PSP's ids
is the channel current in the direction in which it conducts, whatever the terminal order (one
device and its mirror image at 0.5 V both read 82.3 uA in an ngspice op run at tt), so the output
search now takes an NMOS with either end on the tail and sums ids alike. A device that conducted
backwards into the tail would still read positive, which the DAC's switches cannot do in DC because
their far end leads only into a sink.

## Reference loop device in triode at ss_cold

The VGS-over-rppd loop of the reference had xvgs2 59 mV inside triode at ss_cold and 27 mV at
ss_hot, because the PMOS diode above it took about 0.55 V of the 1.08 V supply. Its PMOS pair was
widened from 16 um to 96 um and xvgs2 from 40 um to 80 um, with the output mirror scaled alike, so
the loop's current is unchanged. xvgs2 now keeps 57 mV at ss_cold and 113 mV at ss_hot, and the
reference's output moved by 0.5 % at every corner (operating points of the chain at the four
corners).

## Headroom at the slow corners

The table gives each device's drain-source voltage less its saturation voltage, in mV, from
operating points of the extracted chain at commit a634a3c (private deck optable, cap code 16, DAC
codes 48 and 63, which bracket the working codes at both corners). The pair and the DAC are read
on one extracted finger each (a-side pair X65, b-side pair X62, a unit sink X3). The steering
switches and the replica switch conduct with their gates at a full logic level, so they sit in
triode by design, as does the replica cascode of the sink diode (see the notch interface rework).

| Device | ss_cold, code 48 | ss_cold, code 63 | ss_hot, code 48 | ss_hot, code 63 |
|---|---|---|---|---|
| LNA M1 | 359 | 357 | 357 | 355 |
| LNA M2 (cascode) | 365 | 365 | 296 | 296 |
| buffer follower | 561 | 562 | 508 | 509 |
| buffer sink | 99 | 98 | 92 | 92 |
| pair, a side | 169 | 172 | 126 | 131 |
| pair, b side | 720 | 724 | 650 | 656 |
| DAC unit sink | 109 | 100 | 99 | 88 |
| reference xref2 | 334 | 334 | 251 | 251 |
| reference xvgs2 | 56 | 56 | 113 | 113 |
| reference PMOS mirror xmir1, xmir2 | 425, 681 | 425, 681 | 377, 683 | 377, 683 |
| reference PMOS pair xpc1, xpc2 | 352, 140 | 352, 140 | 253, 236 | 253, 236 |
| reference outputs xmir3, xmirc3 | 589, 671 | 589, 671 | 573, 700 | 573, 700 |

## Blocker rejection against blocker level

The tones bench's procedure was repeated at five blocker levels on one die, cap code 16 at its
working code, with the 4 GHz tone at -40 dBm (a private command bench on the extracted chain,
circuits of commit 8dea608). The first cut's figures come from the review of the first cut.

| Blocker (dBm) | -45 | -40 | -35 | -30 | -25 |
|---|---|---|---|---|---|
| tt, reworked (dB) | 33.7 | 33.7 | 33.4 | 30.7 | 23.5 |
| ff_cold, reworked (dB) | 34.8 | 35.0 | 35.1 | 31.1 | 22.6 |
| tt, first cut (dB) | 39.4 | 39.9 | 37.1 | 28.0 | 19.4 |
| ff_cold, first cut (dB) | 29.8 | 29.1 | 27.1 | 22.6 | 16.7 |

The reworked notch holds its small-signal rejection up to -35 dBm and keeps 30.7 dB at the
specification's -30 dBm. Above that level the pair's conductance compresses, as in the first cut.

## How far extraction moved the notch

At tt, on the final circuits, the schematic chain (`signoff sim` of trim and centre with
`--schematic`) put cap code 16 at 5.845 GHz and cap code 31 at 5.130 GHz, with working codes 31
and 32, and cap codes 0 to 3 lay above the 6.8 GHz end of the sweep. With the core extracted (the
CI run of commit 3d1c03f) cap code 16 sits at 5.413 GHz and cap code 31 at 4.899 GHz, 7.4 % and
4.5 % lower, with working codes 41 and 43. The extracted core also needs about a sixth more tail
current. Its cause was not isolated. The bank was sized on the extracted netlist, so the schematic
alone no longer covers the band.

## The notch model

The model (gienotch/model.py) composes the notch from blocks simulated alone at the corner of the
run, by the model bench (`python3 -m gienotch.bench model`, block decks in benches/model/). Each
coil is read as L and Q against frequency from its own .ac. The tank is read as a two-port between
a and b, each to ground, with its own DAC and reference on the tail and both ports held at their dc
levels in the chain: its admittance matrix at cap code 16 and DAC midscale, and the change of that
matrix for every eighth DAC code and code 63. The DAC's current for every code comes from operating
points of the same deck. The bank's change with cap code is read from the tank alone, with an
ideal sink at the midscale current on its tail, because an operating point with the DAC costs four
times one of the tank alone and the bank does not touch the tail. The bank and the pair sit on the
same ports, so their admittances add, and the pair is taken linear in tail current between the
codes read. The
LNA, with its buffer, mixer and wire loads, is read as a two-port at x, once with the notch's
midscale dc draw on x and once with none (the notch off): the output and v(x) for a unit emf, and
again for a unit current into x.

The notch impedance at x is then

    Z_n = Z_L1 + 1 / (Y11 - Y12 Y21 / (Y22 + 1 / Z_L2))

with the wire estimates at a and b added to Y11 and Y22, and the output for a unit emf is

    v_out = H_emf - H_x K_x / (Z_n + Z_x)

where H_emf and K_x are the output and v(x) for the emf, and H_x and Z_x those for a current
into x. The tester's procedure runs on this output unchanged.

For the noise, the LNA's output noise is read with four noiseless ends at x (open, a 100 pF short,
20 ohm and 0.3 pF). With an end Z at x the output noise is v_o + c v_x with c = -H_x / (Z + Z_x),
so the four densities give |v_o|^2, |v_x|^2 and their cross-spectrum, and the LNA's noise is then
taken at c = -H_x / (Z_n + Z_x). The whole notch block gives its open-circuit noise at x, and its
short-circuit current noise i_n^2 = v_oc^2 / |Z_n|^2 reaches the output through the same divider as
the signal. Both are referred to the notch-on gain and a 290 K source.

The bench compares the model's midscale centre with .ac of the extracted chain at all 32 cap codes
(a window of 5 % round the model's centre on the tester's grid, or the whole sweep where the dip
is not inside it), and the working codes at cap codes 0, 16 and 31, where the chain's comes from
the fast DAC search at the chain's centre. It writes the model's 32 by 64 predictions
(model_predictions.csv: the centre at each DAC code with its depth there, and the reading and depth
at the cap code's trim centre), its trims with the chain's centres (model_trims.csv) and the DAC
currents (model_dac.csv) into its run folder.

## Model with an ideal tail sink

The first model read the tank with an ideal current sink on its tail and only the 20 fF wire
estimate there. At tt it put the centres 0.11 to 0.22 % above the chain and the working codes 1 to
2 above, and its notch impedance differed from the whole notch block by up to 36 % in the band
(real part -24 ohm against +11 ohm at 3 GHz) and 43 % at 7 GHz. With an ideal sink the tail
floats for the common mode, while the DAC's sinks and switches load it, and the pair's drain and
source capacitances then reach ground through different paths. The tank is now read with its own
DAC and reference on the tail. At tt the centres then lie within 0.003 % of the chain, the working
codes agree, and the composed impedance lies within 0.05 % of the whole notch in the band and 2.7 %
over the sweep (the largest gap sits at the resonance, where |Z_n| is a few ohms).

## Code 63 at ff, 85 C, 1.32 V, three attempts

At this crossing the working codes are lowest, and the ring at code 63 and cap code 0 grows into a
limit cycle at 6.36 GHz. In the 40 ns run of the ring63 bench (`signoff sim` of ring63 there, on
the circuits of commit 279f991) its peak-to-peak at bufout, taken over 5 ns, rises from 21 mV to
78.5 mV by 25 ns and stays there to the end, while cap codes 16 and 31 settle in 4.36 and 2.78 ns.
The 20 ns run that the bench first used could not tell this from a slow decay. Code 63 stays
stable while the working code at the highest centre is 30 or more (the budget above). Three
changes were tried, each listed in the variants table of the rework: a 0.2 um pair, which left
no working code at ff, 85 C, 1.08 V; a DAC reference raised by 19 %, which moved the working codes
at ff_cold down to 24 to 28, where code 63 oscillated; and the cascode gate on its own pin, which
was kept and raised the working codes at ff_cold from 29 to 32 up to 33 to 36. With it the working
codes at ff, 85 C, 1.32 V are 28, 32 and 33, the best figure, and the row stays open.

## Noise taken with the notch too high

The noise row first read the chain at cap code 16 and DAC midscale, where the centre sits near
5.24 GHz at ss_hot. Below resonance the notch is a small reactance at x, and it lets more of the
pair's and M2's noise through the lower it sits, so cap code 16 understated the noise of a notch
trimmed to the low end of the blocker band. The noise bench now finds the cap code whose midscale
centre lies nearest 5.15 GHz, trims it with the full tester procedure, and takes .noise at the
working code with the notch on and off (`signoff sim` of noise at tt and at ss_hot on commit
7bb1496):

| Corner | Cap code | Centre (GHz) | Working code | Mean NF, notch on (dB) | Mean NF, notch off (dB) |
|---|---|---|---|---|---|
| tt | 23 | 5.154 | 42 | 3.93 | 2.63 |
| ss_hot | 19 | 5.137 | 49 | 4.82 | 3.14 |

At cap code 16 and midscale the CI run of fca6c49 gave 3.33 dB at tt and 4.30 dB at ss_hot. The
locked limit of 5.0 dB still holds at ss_hot with 0.18 dB to spare, and the stretch figure of
3.5 dB at tt is missed.

The first runs of the new bench (commit 4fc0c93) printed group shares that added up to 153 % of
the output noise at tt and 157 % at ss_hot. In ngspice's plot of integrated noise the name of an
OSDI device's total ends in a space, so the total no longer matched the prefix of its own sources,
and both were counted. With the names stripped the device totals still added up to 104 % at tt,
because ngspice integrates an OSDI device's total 2 to 3 % above the integral of that device's own
spectrum (M1 and the load resistor), while every source and onoise_total agree with theirs. The
shares are now summed over the sources, and the bench fails when the sources do not add up to
onoise_total within 1 %.

## Temperature and supply changed inside one run

The field bench trims one die at 27 C and 1.2 V and then reads it at the corner's own temperature
and supplies. The kit draws its mismatch when the deck is parsed (agauss and gauss in the
parameters of its device subcircuits), so a second load gives the same die only through the seed.
The change is therefore made on the loaded circuit, and it has to read exactly as a run loaded at
the new condition.

ngspice's `option temp` sets the temperature of a loaded circuit, and every analysis after it
reports that temperature ("Doing analysis at TEMP = 85"). The supplies are the deck parameters vdd
and vddb, which every source that follows the supply uses, code pins included, and they take effect
only through `alterparam` and `reset`. reset parses the deck again with its seed, and so keeps the
draw, but it also undoes every `alter`, drops the save list and brings back the deck's own `.temp`.
An `option temp=85` given before the reset was lost in a batch run of a small kit deck, and the
next operating point ran at 27 C. Reader.move (gienotch/spice.py) therefore gives alterparam, then
reset, then option temp, and clears the code state so that every unit source is altered again
before the next reading. An analysis that reports any other temperature than the one set fails the
run. The repeat check takes the first reading again at the condition where it was taken, which for
the field bench means a move back to room, and so it also shows that the moves kept the draw.

The move bench (benches/targets.toml, `make move`) loads the extracted chain at 27 C and 1.2 V,
reads the output at cap code 16, DAC code 40 and 5.4 GHz and the current from vsup, moves to each
condition in the table and back to room, and compares every reading with a process of its own
loaded at that condition from the same header and seed. In the run `signoff sim
benches/targets.toml move --corner tt -j 1` on commit efd2646, with mismatch samples of seeds 1 and
2, every reading agreed exactly (relative gap 0) in both samples, while the same readings moved by
15 % to 270 % from room. The figures of the first sample are:

| Condition | Output, moved (dB) | Output, fresh (dB) | Supply current, moved (mA) | Supply current, fresh (mA) |
|---|---|---|---|---|
| 27 C, 1.2 V, back from the moves | -24.392699 | -24.392699 | 8.963761 | 8.963761 |
| 85 C, 1.2 V | -22.785479 | -22.785479 | 9.603097 | 9.603097 |
| -20 C, 1.2 V | -25.080624 | -25.080624 | 8.479689 | 8.479689 |
| 85 C, 1.08 V | -15.361777 | -15.361777 | 9.445432 | 9.445432 |
| -20 C, 1.32 V | -19.629670 | -19.629670 | 8.607470 | 8.607470 |

The test test_a_move_inside_one_run_reads_as_a_fresh_run in tests/test_mismatch_draw.py makes the
same comparison on a small kit circuit (tests/cases/kit_move.sp, a PSP NMOS, an rppd and a cap_cmim,
each read on its own) with the mismatch models and seed 5. Each reading must agree with the fresh
run to 1e-9 and differ from room by more than 1e-4, and the cmim's capacitance must rise by the
2.155e-4 that its model's coefficients give from 27 to 85 C. Another seed moves every reading by
more than 1e-4, so the agreement is that of one draw.

## One room trim over supply and temperature

A part is trimmed once, at 27 C and 1.2 V on the tester, and keeps its working codes and centres
over the whole range. The field bench (`python3 -m gienotch.bench field`) trims cap codes 0, 16 and
31 with the full procedure on the corner's process at room, moves the same die to the corner's
temperature and supplies, and reads the notch-on output at the kept code and centre against the
notch-off output at DAC midscale and the same centre. The drift is the distance from the kept code
to the code with the smallest output at the kept centre, walked from the kept code. The
bench fails when a cap code has no working code at room, after the others have been read.

The working code follows both the supply and the temperature, so the room trim does not hold at
the hot end. The table comes from `signoff sim signoff/gienotch.toml field --corner CORNER
--samples 0` on commit efd2646 at tt, ss_hot and ff_cold (each with the crossings of
field_depth_fast_hot at its own process), and at ss_cold with `--at temp=-20 --at vdd=1.08` for
the corner alone. vddb stays at the corner's value at a crossing. The working codes at room were
35, 41 and 43 at tt, 32, 40 and 44 at ss, and 33, 37 and 38 at ff.

| Process | Condition | Drift at cap codes 0, 16, 31 | Depth at cap codes 0, 16, 31 (dB) | CPU of the run (s) |
|---|---|---|---|---|
| tt | 27 C, 1.2 V | 0, 0, 0 | 34.7, 35.6, 39.5 | 98 |
| tt | 85 C, 1.08 V | +2, +4, +6 | 22.4, 20.8, 21.2 | 99 |
| tt | 85 C, 1.32 V | -4, -4, -4 | 16.6, 20.6, 24.0 | 100 |
| ss | 85 C, 1.08 V (ss_hot) | +5, +8, +9 | 17.1, 17.2, 19.0 | 169 |
| ss | 85 C, 1.32 V | -1, -1, -2 | 25.9, 31.0, 31.4 | 168 |
| ss | -20 C, 1.08 V (ss_cold) | +3, +4, +5 | 20.2, 21.1, 23.4 | 182 |
| ff | -20 C, 1.32 V (ff_cold) | 0, -2, -2 | 36.4, 26.6, 26.5 | 107 |
| ff | 85 C, 1.08 V | +1, +2, +3 | 29.1, 25.2, 25.2 | 107 |
| ff | 85 C, 1.32 V | -5, -5, -5 | 12.5, 16.1, 18.8 | 93 |

The CPU time is the bench's own, ngspice included, and the room trim takes most of it. At tt the
field bench gives the trim bench's depths, since room is the corner. At every process a supply of
1.08 V raised the working code and 1.32 V lowered it, by up to 9 codes. A drift of two codes
already leaves the depth 12 to 14 dB below that of the room trim (cap codes 16 and 31 at ff_cold,
against 38.7 and 40.5 dB at room, and cap code 0 at tt, 85 C, 1.08 V). Rows field_depth,
field_depth_fast_hot and field_depth_mismatch are pending.

## What moved the working code with the supply

Before changing the bias, the supply's paths into the working code were separated one at a time.
Each block's supply pin was tied in turn to a fixed 1.2 V while the rest of the chain went to 1.08
or 1.32 V, and cap code 16 was trimmed at tt, 27 C and 1.2 V and read at the new supply (private
runs of the project's reader on working copies of the circuits, with the extracted core of commit
a577ccf, one ngspice process for each condition, no mismatch). The table gives the code with the
smallest output at the room centre, against 41 at room.

| Supply held at 1.2 V | Code at 1.08 V | Code at 1.32 V |
|---|---|---|
| none | 45 | 37 |
| reference (notch_ref) | 43 | 39 |
| bank drivers (the tank's supply pin) | 44 | 38 |
| DAC (notch_dac) | 45 | 37 |
| bleed from vdd to x | 45 | 37 |
| return of L2 | 45 | 37 |
| reference, bank drivers and L2 return | 42 | 40 |

The reference was the largest path. Its PTAT part moved by 8.5 % from 1.08 to 1.32 V and its
VGS-over-R part by 1.2 %, because the drain of xref2 sat one PMOS VGS below vdd and its DIBL added
straight to the PTAT voltage of about 50 mV. Longer PMOS mirrors (5 um against 2 um) alone changed
nothing. The bank's switches took their gate drive from vdd, so their share of the loop loss
followed the supply. The bleed moved x by 31 mV but not the working code, and the L2 return did not
move the code either, though it moved the notch centre by 0.076 % (at 1.08 V), through the b-side
pair device's drain junction, against 0.012 % with L2 returned to a fixed level.

## Reference and bank drivers held off vdd

Three changes answer the paths above.

| Change | Reason |
|---|---|
| Cascode xcref on xref2, gate on the VGS loop's node g | g sits near 0.41 V at tt and 0.47 V at ss_cold, so xref2's drain is held near 0.15 to 0.2 V, close to the diode's own VGS, at every supply. The PTAT part then moves by 1.5 % from 1.08 to 1.32 V with 2 um mirrors (1.0 % with 5 um mirrors) instead of 8.5 %. |
| xref1 and xref2 a quarter as wide | At ff and 85 C the old diode sat at a VGS of 73 mV, 2.4 VT, out of the saturation of weak inversion, so the PTAT part rose 30 % from 27 to 85 C at ff against 23.5 % at ss. The narrower pair keeps the diode above 4 VT, and the PTAT part rises 24.7 to 25.4 % at every process. The kick's pull-down xkickdn keeps its 120 um, four times xref1, so that it ends the kick sooner. |
| Outputs of whole diode fingers | The kit's mirror ratio is not linear in finger width (a 22 um finger carried 6 % more than a 20 um diode finger's share), so every output finger copies its diode's width. The mirrors were first made 5 um long, which took the reference's supply slope from 1.3 % to 0.9 %, but their 40 pF of gate held the tail 1 % above its operating point for more than 1 us after en (enable bench at tt and ss_hot), so they are 2 um long again. |
| Bank drivers on the vb_cas pin | The tank's supply pin feeds only static CMOS, so it takes no current but switching charge. The switches' gate drive is then 1.2 V at every supply. The base switch is still driven by en. |

The PTAT share of the output sets the temperature slope of the DAC's midscale. The pair's need,
read as the tail current at the fractional working code (the V of the output over the DAC codes
around the minimum), rose by 15 to 17 % from 27 to 85 C and fell by 9 to 9.5 % at -20 C at all
three processes, while the PTAT part alone moved by +25 % and -18 % and the VGS part by -6 % and
+4 %. Fitting the share over tt, ss and ff at -20 and 85 C and both supplies gave the least worst
code error, about 2.5 codes, at a PTAT share of 56 % (it was 64 % before the change). The remaining errors have the
same sign at both ends of the temperature range, because the need is more convex in temperature
than either part. The output was scaled so that cap code 16 works near code 42 at tt.

The budget of the working code over the field conditions, from those fits and the runs of the
changed reference (private runs as above, on the circuits of commit 85318fc), is:

| Path | Drift over 1.08 to 1.32 V or -20 to 85 C |
|---|---|
| reference output | 1.4 % of the tail over the supply range with 2 um mirrors, about 1 code |
| DAC through its own supply pin | 0.7 % of the tail over the supply range, about 0.5 code |
| pair's need with the supply (LNA, L2 return) | about 0.5 code |
| temperature slope of midscale against the need | up to 2.5 codes at the corners of the range |
| notch centre | 0.07 % over the supply range (L2 return), 0.06 % from 27 to -20 C |

## Room trim over the field, three attempts

The changes above were reached in steps, each run as a room trim at the process and a reading of
the same codes and centres at the use condition (private runs of the project's reader on working
copies of the circuits, extracted core of a577ccf, one process for each condition, no mismatch).
The worst depth over cap codes 0, 16 and 31 is given where all three were read.

| Attempt | Change | Result |
|---|---|---|
| 1 | PTAT core cascoded from g, 5 um PMOS, bank drivers on a fixed 1.2 V | tt: cap code 16 drifts 1 code at 1.08 and 1.32 V (27.4 and 33.2 dB) but 2 codes at -20 C (26.6 dB); ff: 3 codes at 85 C (21.3 dB) |
| 2 | attempt 1 with the PTAT diode pair a quarter as wide and a PTAT share of 56 % (kept, commit 85318fc) | tt: 23.7 dB at -20 C, 24.2 dB at 1.08 V (cap code 0, whose centre moves by 0.07 % and leaves 28 dB even at the best code); the sign-off results are in the README |
| 3 | attempt 2 with a sink from the reference's output that grows with vdd (rppd from vdd into a 1:1 NMOS mirror, about 8 uA/V), output scaled up by 8 % | ss_hot 24.8 dB, ss_cold 24.5 dB, ff, 85 C, 1.32 V 16.3 dB, ff_cold 20.5 dB, against 21.8, 24.5, 17.8 and 29.9 dB for attempt 2 in the signoff run on commit 8ad8d00; not kept |

Attempt 3 shows that what is left is not the supply. At 85 C the ss process needs about two codes
more than the reference gives at 1.08 V, while the ff process needs two to three codes less at
1.32 V, and at -20 C and 1.32 V the ff process already gained from the supply's own slope. The
pair's need rises from 27 to 85 C by about 17 % at ss against 15.5 % at ff, while the reference's
PTAT and VGS parts now move alike at every process, so no single mix of the two follows both. At
ss_cold the drift is one code, and the depth is held to 24.5 dB at cap code 0 by the centre, which
moves by 0.14 % from 27 to -20 C at 1.08 V (27.2 dB at the best code). A reference whose slope
follows the process of the pair (for example a replica of the pair device in the loop), and a
return of L2 that does not follow vdd, are the next steps. Rows field_depth, field_depth_fast_hot
and field_depth_mismatch stay pending with their best figures.

## Start-up from en

With the reference stopped by en, as first planned, en started both loops at once. The start-up
kicks charged the mirrors faster than the loops could take them back, and the tail overshot. The
enable bench (en rising after the biases, no input, DAC code 63 at cap code 0, 1.5 us after en)
gave at tt a peak tail current 5.8 times its operating point and 2.5 V peak to peak across the bank
on the circuits of a577ccf, and 2.5 times and 1.8 V with the reference held off vdd (commit
e477398 less the change below, `signoff sim` of enable at tt). With 5 um mirrors the burst was gone
but the tail stayed 1 % high for more than 1 us, which is why the mirrors are 2 um long.

The reference now runs whatever en is, and en only releases the DAC: with en low, the DAC's own
switch holds iref at ground, every sink is off and the bank's switches are open. When en rises,
the settled reference charges the sinks' gates, and the tail rises without overshoot (peak ratio
1.00). With en low the reference draws about 0.1 mA from vdd, which the notch-off state did not
draw before. The reference still needs vb_pair before en rises, as the notch interface rework
notes.

## Headroom at the slow corners, reference held off vdd

Margin out of triode (VDS less VDSAT, mV) from operating points of the extracted chain on the
circuits of commit e477398, cap code 16, DAC codes 48 and 63 (private deck after the reviewer's
optable script; the pair and the sink are read on one extracted finger each). The reference does
not depend on the DAC code.

| Device | ss_cold, code 48 | ss_cold, code 63 | ss_hot, code 48 | ss_hot, code 63 |
|---|---|---|---|---|
| pair, a side | 170 | 173 | 128 | 132 |
| pair, b side | 721 | 725 | 651 | 658 |
| DAC unit sink | 108 | 99 | 97 | 86 |
| reference xcref | 233 | 233 | 128 | 128 |
| reference xref2 | 78 | 78 | 78 | 78 |
| reference xref1 (diode) | 151 | 151 | 51 | 51 |
| reference xvgs2 | 57 | 57 | 113 | 113 |
| reference xmir1, xmir2, xmir3 | 398, 682, 628 | 398, 682, 628 | 341, 673, 624 | 341, 673, 624 |
| reference xpc1, xpc2, xmirc3 | 352, 141, 671 | 352, 141, 671 | 253, 236, 699 | 253, 236, 699 |
| sink diode xdiode | 89 | 89 | 36 | 36 |

The sink diode sits below 50 mV at ss_hot, as it did before the change (R5.1's review found 37 mV
on the earlier reference too), under the replica cascode xcas, which runs in triode by design.

## Icarus runs once in a process

The first serial bench loaded the chain with the interface and trimmed on it. Every .ac reading
starts with an operating point, and d_cosim ran the compiled interface at the first one. Each later
analysis printed "This VVP simulation has already run and can not be reused", and after the deck
was reset the interface gave no outputs at all ("mismatched XSPICE/co-simulator output counts:
13/0"). The trim now runs on the serial chain without the interface and its master, and the same
deck with them is loaded afterwards for the one transient. Both load the same header with the same
seed, so the mismatch draw is the same, and the trim's first reading, taken again on the second
deck at the end, shows it.

## One transient across the frames

Five frames at 50 MHz and the settling after en take about 2.1 us, which at the tones bench's fixed
2 ps step is about a million points at 8 ms each. The tones now run only in three bursts, each
started by one sine source and cancelled a whole number of periods later by a second of opposite
sign, and the step is left to trap's truncation error between them. At the deck's relative
tolerance of 1e-4 that error let the step grow to 3 ps inside a burst, and the rejection of a 7 ns
on-run at tt fell from 30.66 dB (fixed 2 ps) to 27.53 dB, because trap shifts the high-Q notch
(batch runs of the serial chain at cap code 16 and code 41, circuits of commit 90ea9d7). At 2e-5
the step stays near 1.7 ps inside a burst and the same run gave 30.49 dB, while between bursts it
grows to 1 ns. In a `signoff sim` of the serial bench at tt on the benches of commit 7fd1065 the
transient took 313 s of CPU for 24,088 points.

## Frame flops and a reset at time zero

The frame counter, the shift register and sdo are cleared asynchronously by rst_n and cs_n
together. A testbench that drives cs_n high and rst_n low from time zero gives that clear no edge
in Icarus, so the frame flops stay unknown in the RTL run until cs_n first rises, while silicon
clears them on the level. The logic bench leaves its inputs unknown until its reset step, as a
real power-up does, and the synthesized netlist, whose flops start unknown, passes the same reset
test.

## A burst that did not quite cancel

The serial transient at ss_cold took 61,403 points and 832 s of CPU, against 24,088 at tt, and
one mismatch sample at tt took as long. The steps stayed near 2 ps for hundreds of nanoseconds
after the notch-off burst. Each cancelling source was given its frequency with seven significant
digits while its start was computed from the frequency in full, so a centre such as 5.2500123 GHz
left a tone of a few microvolts running to the end of the run, and the relative tolerance of 2e-5
followed it. Every source value is now passed with all its digits.

## Channel change judged against the level before it

The first channel-change figure timed the blocker at cap code 31's centre against its own level in
the last 2 ns before the write, with the notch still at cap code 16. At ss, -20 C, 1.08 V with fast
passives (a crossing outside CI), cap code 31's centre lay 0.49 GHz under cap code 16's, whose
skirt already held the blocker down, and the blocker ended only 24.1 dB under that level although
the trim had read 47.8 dB of depth there. The bench failed as "not settled". The notch-off burst now
holds the blocker at cap code 16's centre and then at cap code 31's, and the change is timed
against cap code 31's notch-off level, as the rejection is. The change burst starts 4 ns before the
write instead of 6.5 ns, because no level before the write is fitted any more.

## Icarus's thread at ngspice's cleanup

One serial run of a CI run at ss_hot printed every figure and then never ended. All three threads
waited on condition variables: ngspice's cleanup of the d_cosim instance (cleanup and
cr_yield_to_sim in ivlng.so) waited for the Icarus thread, which waited in next_advance_cb for
ngspice to advance. The same bench had ended normally in four runs at that corner before. The
serial bench now leaves its circuit loaded and ends its process with _exit once its output is
flushed, so that the cleanup never runs. Figures and the repeat of the first reading come before
it, so nothing that is judged is skipped.
