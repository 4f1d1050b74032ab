# gienotch

gienotch is a 3.1 to 4.8 GHz low-noise amplifier for a UWB presence-radar sensor on IHP SG13G2. An
inductively degenerated cascode drives the gates of an I/Q mixer pair and a source-follower test
buffer into 50 ohm. A series L1-C-L2 notch hangs from the cascode source to the decoupled supply.
At its resonance it steers the signal current of the input device away from the cascode, and a
cross-coupled pair across the capacitor bank cancels the loss of the coils and switches. A
production tester finds the notch with a test tone and trims the pair's tail current, so that a
5.15 to 5.85 GHz WLAN blocker is removed by at least 25 dB. Supply is 1.2 V (1.08 to 1.32 V) over
-20 to 85 C.

```
                      vdd
                       |
                   Ld || rl
                       |
  mixer_iq  <----+-----+ rfout
  buffer    <----+     |
  (bufout, 50 ohm)     M2  gate at vb_cas (1.2 V, fixed)
                       |
                       x --- L1 --- a --+-- cap bank: base cell, 1 2 4 8 16 units --+-- b --- L2 --- vdd
                       |                +-- cross-coupled pair, cmim-coupled gates -+
  rfin -- Cac -- Lg -- M1                             |
   |                   |                            tail --- notch_dac (6 bits) --- notch_ref
  pad                  Ls
                       |
                      vss
```

The notch follows the current-mode notch at the cascode source of A. Vallese, "Analysis and Design
of a Notch Filter for the Rejection of Interference in UWB Systems and its Application to a 0.13-um
CMOS Receiver Front-End" (doctoral thesis, University of Padova, 2008), sections 3.1 to 3.3, reduced
to one series resonance.

L1 and L2 are 1.7 nH lumped coils with a Q of 5. The bank holds a base cell closed by en and five
binary bits of unit cells, each a cmim, an NMOS switch and a cmim, with rppd pull-downs on the
inner nodes. The pair's gates are coupled through cmim and biased through rppd from vb_pair. Its
tail is a 6-bit current-steering DAC of 32 fixed and 63 switched unit sinks, mirrored from a sink
diode in the reference block. The reference sums a PTAT current and a VGS-over-rppd current, and
its sink diode is cascoded by a replica of the pair device, so that it sits at the tail's level as
the sinks do. The cascode's gate has its own pin, so that the cascode source, and with it the
notch's headroom, does not follow vdd.

The core, notch_tank and notch_dac, is drawn with klayout.db scripts on the kit's PCells
(layout/), checked for DRC and LVS, and simulated from its capacitance extraction in every row of
the chain. Everything else stays schematic, with estimated wire loads and junction areas.

| Block | Drawn | Contents |
|---|---|---|
| coil | no | lumped coil, Q of 5 from 3 to 6.5 GHz |
| lna | no | input match, M1 and M2, bleed, load, cascode gate filter, bias replica |
| notch_tank | yes | bank, switches, bit gating, cross-coupled pair, coupling cmim, gate bias |
| notch_dac | yes | 95 unit sinks in a common-centroid array with dummies, steering switches, bit drivers |
| notch_ref | no | PTAT and VGS-over-rppd reference, start-up, cascoded sink diode |
| notch | no | L1, L2, tank, DAC, reference, decoupling of the notch return |
| buffer | no | source follower into the 50 ohm test pad |
| mixer_iq | no | load only: the RF transconductors of the I and Q mixers |
| gienotch | no | top: lna, notch, buffer |

| Pin | Level | Use |
|---|---|---|
| rfin | 50 ohm source | RF input |
| rfout | | to the mixer gates |
| bufout | 50 ohm load | test buffer output |
| vdd | 1.2 V (1.08 to 1.32 V) | LNA and notch supply |
| vddb | as vdd | buffer supply, not counted in the IP's power |
| en | CMOS | notch on when high, raised after the bias pins are present |
| c0 to c4 | CMOS | cap code, a higher code lowers the notch |
| d0 to d5 | CMOS | DAC code, 0.5 to 1.5 times the nominal tail current |
| vb_lna | 1.2 V through 50 ohm | M1 bias replica |
| vb_cas | 1.2 V through 50 ohm | cascode gate, above vdd at the lowest supply |
| vb_pair | 0.82 V through 50 ohm | pair gates |
| vb_dac | 0.6 V through 50 ohm | reference start-up |
| vb_buf | 1.0 V through 50 ohm | buffer sink |

## Results

Every figure below is from the schematic (transistors, coils as lumped models, wire loads as
estimates), from one run of `signoff sim signoff/gienotch.toml ac noise centre dac startup trim
ring tones desense` on commit 75ad53a. Corners are those of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C), with the matching
resistor and capacitor corners. The in-band benches run at cap code 16, DAC midscale and en high.
Nothing is drawn or extracted yet, and no figure comes from a model.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| S21 at 4 GHz (dB) | at least 11 | 20.4 | 19.4 | 18.5 | 21.7 |
| Worst S11, 3.1 to 4.8 GHz (dB) | at most -7 | -9.3 | -9.9 | -9.1 | -9.2 |
| S11 at 4.8 GHz (dB) | | -11.7 | -13.7 | -14.1 | -11.0 |
| Mean NF, 3.1 to 4.8 GHz, notch on (dB) | at most 5.0, stretch 3.5 at tt | 3.35 | 3.57 | 4.54 | 2.64 |
| Mean NF, notch off (dB) | | 2.68 | 2.55 | 3.26 | 2.26 |
| Lowest centre at midscale (GHz) | at most 5.15 | 4.820 | 4.621 | 4.626 | 5.032 |
| Highest centre at midscale (GHz) | at least 5.85 | 6.291 | 6.116 | 6.124 | 6.475 |
| Largest adjacent centre step (MHz) | at most 80 | 69.7 | 72.4 | 72.5 | 67.2 |
| Working codes at cap codes 0, 16, 31 | 8 to 55 (plan) | 32, 34, 33 | 46, 50, 51 | 47, 52, 53 | 25, 24, 23 |
| Depth after trim, least of the three codes (dB) | at least 25 | 37.9 | 30.5 | 30.5 | 28.1 |
| Supply power from vdd at the working code (mW) | at most 20 at tt | 10.1 | 6.8 | 7.7 | 13.3 |
| Ringing at code + 8, longest settling (ns) | at most 50 | 0.96 | 1.10 | 1.00 | 1.01 |
| Blocker rejection in the tones transient (dB) | at least 25 | 28.0 | 25.7 | 28.3 | **22.6** |
| Desense level improvement (dB) | stretch, at least 8 at tt | 2.1 | | | |
| Tail after start-up over operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Smallest DAC step (LSB) | at least 0.1 | 0.91 | 0.91 | 0.89 | 0.91 |
| DAC span, code 63 over code 0 | 2.7 to 3.3 | 2.80 | 2.80 | 2.79 | 2.80 |

Over eight fixed-seed mismatch samples at tt, the same run gave a largest centre step of 69.5 to
70.3 MHz, a least depth after trim of 35.5 dB (working codes 31 to 36) and a smallest DAC step of
0.84 LSB. The project's configuration adds two rows at a crossing that no locked corner reaches,
the fast process at 85 C. A run of `signoff sim signoff/gienotch.toml trim --samples 0` on the same
circuits trimmed all three cap codes at 1.08 V (working codes 36 to 38, least depth 34.1 dB), but at
1.32 V cap code 0 lost its centre and cap code 16 trimmed to 22.2 dB. The blocker rejection at ff_cold misses the specification's 25 dB, and the desense
stretch figure misses its 8 dB. These stand in signoff/pending with the other open items.

The tester procedure over all 32 cap codes (`make sweep` with each corner, on the same circuits)
found a working code for every cap code at every corner, with no miss:

| Corner | Cap codes trimmed | Working codes | Depth after trim (dB) |
|---|---|---|---|
| tt | 32 | 32 to 34 | 35.0 to 57.0 |
| ss_cold | 32 | 46 to 51 | 30.5 to 40.4 |
| ss_hot | 32 | 47 to 53 | 30.5 to 44.9 |
| ff_cold | 32 | 23 to 25 | 28.1 to 30.0 |

A whole CI run (`.ci/run` on a clean clone of commit c448eb1, with an empty HOME) took 559 s of wall
time on 8 cores, of which the sign-off's benches took 554 s. Its verdict was SIGNOFF OPEN, with the
open rows of signoff/pending, and the figures it printed agree with the table above.

## Set-up and use

On a machine with ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (in
`$PYTHON_EXE`) and the `signoff` command, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, builds the drawn core, trims one die at typical with the tester procedure and measures the blocker rejection, then prints a table of centre, working code, depth and rejection for each trimmed cap code |
| `make check` | installs the Python packages, runs the Python tests, builds the drawn core, then runs `signoff run` whole on signoff/notch_tank.toml, signoff/notch_dac.toml and signoff/gienotch.toml, and prints signoff/pending |

`make layout` builds the GDS of the drawn core into build/. `make desense` runs the desense bench
at typical, and `make sweep` (with `CORNER=ss_hot`, for example) runs the tester procedure over
all 32 cap codes on transistors and lists the misses. Both use benches/targets.toml, which adds
these long runs to the chain's configuration and which CI leaves out. `.ci/run` installs what it
needs and runs `make check`.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine. The chain's
rows are in signoff/gienotch.toml, which includes the locked rows of signoff/gienotch.limits.toml,
and each drawn block has a configuration of its own (signoff/notch_tank.toml,
signoff/notch_dac.toml) with its DRC, LVS, extraction and one row of the block alone. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list
signoff/pending, which holds each row not yet met and each part not yet built, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: coil, lna, notch_tank, notch_dac, notch_ref, notch, buffer, mixer_iq and the top gienotch |
| layout/ | the klayout.db scripts of notch_tank and notch_dac, and the PNG renderer |
| benches/ | ngspice decks; chain.sp holds the chain with its loads, supplies, bias sources and code pins |
| gienotch/ | the tester procedure, the transistor reader, the measurements and the command benches |
| tests/ | Python tests; tests/cases/ holds the test circuits and data the project wrote, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes and the layout pictures |

Tools used: ngspice 45 (with its shared library for the transistor reader), the IHP SG13G2 kit,
KLayout's Python module, `signoff` (with Magic and netgen for extraction and LVS), Python 3 with
numpy and pytest.
