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

Every figure below comes from one run, `.ci/run` on a clean clone of commit fca6c49 with an empty
HOME, on 8 cores. The chain's figures are those of the earlier runs on e794e2f, 3d1c03f and
839cee5, whose circuits are the same. In every row the core (notch_tank and notch_dac) is simulated
from its capacitance extraction by Magic, and the other blocks from their schematics with estimated
wire loads. signoff's table labels these rows "met on the schematic", while its notes name the five
blocks simulated from their SPICE netlists and each run's cells file holds the core as extracted.
Corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, -20 C), with the matching resistor and capacitor corners. In-band rows
run at cap code 16, DAC midscale and en high. The datasheet (doc/datasheet.md) gives the same
figures with their minimum and maximum, the model's figures, the calibration table of the tester
over all 32 cap codes, the trim procedure's readings in both modes, and the plots.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| S21 at 4 GHz (dB) | at least 11 | 18.32 | 18.02 | 16.96 | 19.43 |
| Worst S11, 3.1 to 4.8 GHz (dB) | at most -7 | -9.75 | -9.77 | -9.29 | -10.03 |
| Mean NF, 3.1 to 4.8 GHz, notch on (dB) | at most 5.0, stretch 3.5 at tt | 3.33 | 3.35 | 4.30 | 2.65 |
| Lowest centre at midscale (GHz) | at most 5.15 | 4.899 | 4.722 | 4.727 | 5.090 |
| Highest centre at midscale (GHz) | at least 5.85 | 6.293 | 6.171 | 6.178 | 6.420 |
| Largest adjacent centre step (MHz) | at most 80 | 69.3 | 72.8 | 72.9 | 64.6 |
| Depth after trim, cap codes 0, 16, 31 (dB) | at least 25 | 34.7 to 39.5 | 36.1 to 41.2 | 34.4 to 51.0 | 36.1 to 42.7 |
| Cap codes trimmed | 3 | 3 | 3 | 3 | 3 |
| Supply power from vdd at the working code (mW) | at most 20 at tt | 10.5 | | | |
| Ring at code + 8, longest settling (ns) | at most 50 | 1.81 | 1.68 | 1.67 | 2.01 |
| Ring at code 63, longest settling (ns) | at most 50 (project row) | 4.79 | 3.49 | 3.14 | 12.47 |
| Blocker rejection in the tones transient (dB) | at least 25 | 32.4 | 31.1 | 32.3 | 27.8 |
| Tail after start-up over operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Smallest DAC step (LSB) | at least 0.1 | 0.925 | 0.924 | 0.926 | 0.925 |
| DAC span, code 63 over code 0 | 2.7 to 3.3 | 2.822 | 2.821 | 2.828 | 2.822 |

The same run held the rows at crossings and over mismatch, all with fixed seeds:

| Row | Limit | Result |
|---|---|---|
| Depth after trim at ff, 85 C, 1.08 V and 1.32 V (project rows) | at least 25 dB, 3 codes | 36.0 dB and 30.8 dB least, 3 codes each |
| Largest centre step, 8 samples at tt | at most 80 MHz | 68.9 to 69.8 MHz |
| Depth after trim, 8 samples at tt | at least 25 dB | 34.2 dB least |
| Smallest DAC step, 8 samples at tt | at least 0.1 LSB | 0.776 LSB least |
| Depth after trim, 8 samples at ff_cold (project rows) | at least 25 dB, 3 codes | 35.7 dB least, 3 codes in every sample |

The drawn blocks passed their own configurations in the same run: notch_tank (19,394 um2) with
zero DRC errors, an LVS match and a tuning ratio of 1.27 between its series resonances at cap codes 0 and 31, and notch_dac (26,022 um2) with zero DRC errors, an LVS match and
a smallest step of 0.92 LSB, each at all four corners. Both layouts are pictured in doc/.

The model of the notch, built from block runs at each corner, agreed with the extracted chain in
the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Cap codes given a working code by the procedure on the model | 32 | 32 | 32 | 32 | 32 |
| Largest centre gap to the chain over 32 cap codes, midscale (%) | at most 2 | 0.0035 | 0.0040 | 0.0047 | 0.0038 |
| Working-code gap to the chain, cap codes 0, 16 and 31 (project row) | at most 1 | 0 | 0 | 0 | 0 |
| Working-code gap of the fast procedure to the full one on the model, 32 cap codes (project row) | at most 1 | 0 | 0 | 0 | 0 |

On the extracted chain at tt the fast procedure found the same working codes as the full one at
cap codes 0, 16 and 31 (35, 41 and 43) with 148, 147 and 153 readings against 1,027 each (project
row fast_code_gap).

The run ended SIGNOFF PASS for notch_tank, notch_dac and gienotch. The three planted faults were
caught: the DAC's dump switches on the true bit line and the tank pair's missing via by LVS, the
cascode gate's decoupling on the pin side of its filter resistor by s21_4g (4.0 to 6.1 dB), and a
coil series loss scaled per 1 nH instead of 2 nH by model_codes (3 to 20 cap codes). signoff/pending
holds one project row, code 63 at ff, 85 C, 1.32 V, a crossing that no locked corner reaches, with
its three recorded attempts. The desense stretch row is a make target and is not run in CI. A run
of it at tt on the same circuits (`signoff sim benches/targets.toml desense`, 1,012 s of CPU) gave an
improvement of 1.76 dB against the stretch goal of 8 dB, which is missed and gates nothing. The
gienotch spec check took 937 s of wall time, its faults 279 s, and the whole run 1,331 s (22
minutes) on 8 cores with 136 minutes of CPU time (134.6 user, 1.4 system), which puts a run on a
2-core machine near 70 minutes.

The field rows came after that run. A part is trimmed once, at 27 C and 1.2 V on the tester, and
keeps its codes over supply and temperature, which the field bench reads on one die. In `signoff
sim` runs of it on commit efd2646 the worst depth over cap codes 0, 16 and 31 was 34.7 dB at tt,
20.2 dB at ss_cold, 17.1 dB at ss_hot, 26.5 dB at ff_cold and 12.5 dB at ff, 85 C, 1.32 V, against
25 dB. field_depth, field_depth_fast_hot and field_depth_mismatch are therefore on the pending
list, and the design notes give the depths and code drifts by cap code.

## Set-up and use

On a machine with ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (in
`$PYTHON_EXE`) and the `signoff` command, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, builds the drawn core, trims one die at typical with the tester procedure and measures the blocker rejection, then prints a table of centre, working code, depth and rejection for each trimmed cap code |
| `make check` | installs the Python packages, runs the Python tests, builds the drawn core, then runs `signoff run` whole on signoff/notch_tank.toml, signoff/notch_dac.toml and signoff/gienotch.toml, and prints signoff/pending |

`make layout` builds the GDS of the drawn core into build/. Longer runs and a check of the
simulator are make targets that CI leaves out, on benches/targets.toml, which adds them to the
chain's configuration:

| Command | What it does |
|---|---|
| `make -j4 sweep` | the full tester procedure over all 32 cap codes on the extracted chain at each corner, with the misses listed (25 to 50 minutes a corner on one core) |
| `make -j5 datasheet` | the model at each corner and the datasheet's traces at tt, then the plots in doc/ from those runs and from `make sweep` |
| `make desense` | the blocker level for 1 dB of desense at tt, notch on and off |
| `make move` | a change of temperature and supply inside one ngspice run against runs loaded at that condition, on the chain at tt with two mismatch samples (about 75 s of CPU) |

`.ci/run` installs what it needs and runs `make check`.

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
| benches/ | ngspice decks; chain.sp holds the chain with its loads, supplies, bias sources and code pins, and model/ the model's block decks |
| gienotch/ | the tester procedure and its fast mode, the transistor reader, the measurements, the command benches, the notch model with its block runs, and the plot script |
| tests/ | Python tests; tests/cases/ holds the test circuits and data the project wrote, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review, the design notes and the layout pictures |

Tools used: ngspice 45 (with its shared library for the transistor reader), the IHP SG13G2 kit,
KLayout's Python module, `signoff` (with Magic and netgen for extraction and LVS), Python 3 with
numpy, matplotlib and pytest.
