# gienotch

gienotch is a 3.1 to 4.8 GHz low-noise amplifier for a UWB presence-radar sensor on IHP SG13G2. An
inductively degenerated cascode drives the gates of an I/Q mixer pair and a source-follower test
buffer into 50 ohm. A series L1-C-L2 notch hangs from the cascode source to the decoupled supply.
At its resonance it steers the signal current of the input device away from the cascode, and a
cross-coupled pair across the capacitor bank cancels the loss of the coils and switches. A
production tester finds the notch with a test tone and trims the pair's tail current, so that a
blocker at the notch centre of a trimmed cap code is removed by at least 25 dB. The centres of the
32 cap codes cover the 5.15 to 5.85 GHz WLAN band, but the notch is narrower than the step between
adjacent centres, so a blocker between two centres can be removed by less than 25 dB. Supply is
1.2 V (1.08 to 1.32 V) over -20 to 85 C.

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

  rst_n, sclk, cs_n, sdi --> notch_spi --> en, c0 to c4, d0 to d5
                                 |
                                sdo
```

The notch follows the current-mode notch at the cascode source of A. Vallese, "Analysis and Design
of a Notch Filter for the Rejection of Interference in UWB Systems and its Application to a 0.13-um
CMOS Receiver Front-End" (doctoral thesis, University of Padova, 2008), sections 3.1 to 3.3, reduced
to one series resonance.

L1 and L2 are 1.7 nH lumped coils with a Q of 5. The bank holds a base cell closed by en and five
binary bits of unit cells, each a cmim, an NMOS switch and a cmim, with rppd pull-downs on the
inner nodes. The pair's gates are coupled through cmim and biased through rppd from vb_pair. Its
tail is a 6-bit current-steering DAC of 32 fixed and 63 switched unit sinks, mirrored from a sink
diode in the reference block. The reference sums a PTAT current and a VGS-over-rppd current, in a
mix whose temperature slope follows the pair's need. Its PTAT core is cascoded from the VGS loop,
so that its current moves by about 1 % over the supply range, and it runs whatever en is, so that
en only releases the DAC's sinks and the tail rises without overshoot. The sink diode is cascoded
by a replica of the pair device, so that it sits at the tail's level as the sinks do. The
cascode's gate has its own pin, so that the cascode source, and with it the notch's headroom, does
not follow vdd, and the bank's switch drivers run from the same pin, so that the switches'
resistance does not follow vdd either.

The codes come from notch_spi, a mode-0 SPI slave in the kit's standard cells (designs/), so that a
radar SoC sets the notch over a serial bus and the tester writes the calibration table on chip. Its
register map holds the control bits en and auto, the cap code, a manual DAC code and one DAC code
for each of the 32 cap codes. In auto mode the DAC code follows the table entry of the current cap
code, and en, c and d are loaded from flops on one edge, so that the analog never sees a mix of an
old and a new code. The datasheet gives the register map and the serial timing.

The core, notch_tank and notch_dac, is drawn with klayout.db scripts on the kit's PCells
(layout/), checked for DRC and LVS, and simulated from its capacitance extraction in every row of
the chain. Everything else stays schematic, with estimated wire loads and junction areas.

| Block | Drawn | Contents |
|---|---|---|
| coil | no | lumped coil, Q of 5 from 3 to 6.5 GHz |
| lna | no | input match, M1 and M2, bleed, load, cascode gate filter, bias replica |
| notch_tank | yes | bank, switches, bit gating, cross-coupled pair, coupling cmim, gate bias |
| notch_dac | yes | 95 unit sinks in a common-centroid array with dummies, steering switches, bit drivers |
| notch_ref | no | PTAT and VGS-over-rppd reference, start-up, cascoded sink diode, running whatever en is |
| notch | no | L1, L2, tank, DAC, reference, decoupling of the notch return |
| buffer | no | source follower into the 50 ohm test pad |
| mixer_iq | no | load only: the RF transconductors of the I and Q mixers |
| gienotch | no | top: lna, notch, buffer |
| notch_spi | stock flow | serial trim interface: register map, calibration table, code flops (SystemVerilog, routed by the stock OpenROAD flow) |

| Pin | Level | Use |
|---|---|---|
| rfin | 50 ohm source | RF input |
| rfout | | to the mixer gates |
| bufout | 50 ohm load | test buffer output |
| vdd | 1.2 V (1.08 to 1.32 V) | LNA and notch supply |
| vddb | as vdd | buffer supply, not counted in the IP's power |
| rst_n | CMOS | asynchronous reset of notch_spi, active low |
| sclk, cs_n, sdi | CMOS | SPI mode 0 into notch_spi, sclk up to 50 MHz |
| sdo | CMOS | read data of notch_spi, low outside the data bits of a read |
| en | CMOS | notch on when high, raised after the bias pins are present; driven by notch_spi |
| c0 to c4 | CMOS | cap code, a higher code lowers the notch; driven by notch_spi |
| d0 to d5 | CMOS | DAC code, 0.5 to 1.5 times the nominal tail current; driven by notch_spi |
| vb_lna | 1.2 V through 50 ohm | M1 bias replica |
| vb_cas | 1.2 V through 50 ohm | cascode gate and supply of the bank's switch drivers, above vdd at the lowest supply |
| vb_pair | 0.82 V through 50 ohm | pair gates |
| vb_dac | 0.6 V through 50 ohm | reference start-up |
| vb_buf | 1.0 V through 50 ohm | buffer sink |

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit c36e527 with an empty
HOME and CI=true, on 8 cores, with nothing else running on the machine. In every row the core (notch_tank and notch_dac) is simulated from its capacitance
extraction by Magic, and the other blocks from their schematics with estimated wire loads.
signoff's table labels these rows "met on the schematic", while its notes name the five blocks
simulated from their SPICE netlists and each run's cells file holds the core as extracted. Corners
are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C)
and ff_cold (1.32 V, -20 C), with the matching resistor and capacitor corners. In-band rows run at
cap code 16, DAC midscale and en high, except the noise row, which trims the cap code whose centre
lies nearest 5.15 GHz and takes the noise at its working code. The field row trims cap codes 0, 16
and 31 at 27 C and 1.2 V on the corner's process and reads the same die with those codes at the
corner's own temperature and supplies. The datasheet (doc/datasheet.md) gives the same figures
with their minimum and maximum.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| S21 at 4 GHz (dB) | at least 11 | 18.32 | 18.04 | 16.99 | 19.41 |
| Worst S11, 3.1 to 4.8 GHz (dB) | at most -7 | -9.75 | -9.77 | -9.30 | -10.03 |
| Mean NF, 3.1 to 4.8 GHz, notch trimmed nearest 5.15 GHz (dB) | at most 5.0, stretch 3.5 at tt | 3.92 | 3.61 | 4.81 | 3.28 |
| Lowest centre at midscale (GHz) | at most 5.15 | 4.899 | 4.722 | 4.727 | 5.091 |
| Highest centre at midscale (GHz) | at least 5.85 | 6.293 | 6.170 | 6.177 | 6.422 |
| Largest adjacent centre step (MHz) | at most 80 | 69.3 | 72.8 | 73.0 | 64.8 |
| Depth after trim, cap codes 0, 16, 31 (dB) | at least 25 | 37.1 to 39.2 | 36.7 to 39.8 | 37.3 to 43.7 | 35.4 to 38.3 |
| Cap codes trimmed | 3 | 3 | 3 | 3 | 3 |
| Supply power from vdd at the working code (mW) | at most 20 at tt | 10.5 |  |  |  |
| Ring at code + 8, longest settling (ns) | at most 50 | 1.81 | 1.68 | 1.68 | 2.01 |
| Ring at code 63, longest settling (ns) | at most 50 (project row) | 4.63 | 3.90 | 3.64 | 7.87 |
| Blocker rejection in the tones transient (dB) | at least 25 | 30.7 | 27.8 | 32.0 | 31.8 |
| Tail after start-up over operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Swing across the bank after en rises, code 63, cap code 0 (mV) | at most 100 (project row) | 5.2 | 4.8 | 4.7 | 5.5 |
| Tail within 1 % after en rises (ns) | at most 1000 (project row) | 104 | 127 | 107 | 98 |
| Smallest DAC step (LSB) | at least 0.1 | 0.925 | 0.924 | 0.926 | 0.925 |
| DAC span, code 63 over code 0 | 2.7 to 3.3 | 2.822 | 2.820 | 2.828 | 2.822 |
| Depth with the room trim's codes, at the corner (dB) | at least 25 (project row) | 37.1 to 39.2 | 23.7 to 31.1 | 21.1 to 25.1 | 26.6 to 38.4 |
| Cap codes given a working code on the model | 32 | 32 | 32 | 32 | 32 |
| Largest centre gap model to chain, 32 cap codes (%) | at most 2 | 0.0035 | 0.0027 | 0.0039 | 0.0040 |
| Working-code gap model to chain (project row) | at most 1 | 0 | 0 | 0 | 0 |
| Working-code gap fast to full procedure on the chain (project row) | at most 1 | 0 | 0 | 0 | 0 |
| Blocker rejection with the codes written through notch_spi in the run (dB) | at least 25 | 30.2 | 27.3 | 31.3 | 31.4 |
| Channel change from cap code 16 to 31 through notch_spi, settling (ns) | at most 50 (project row) | 6.5 | 10.3 | 10.0 | 3.8 |

The same run held the rows at crossings and over mismatch, all with fixed seeds:

| Row | Limit | Result |
|---|---|---|
| Depth after trim at ff, 85 C, 1.08 V and 1.32 V (project rows) | at least 25 dB, 3 codes | 35.2 dB and 38.2 dB least, 3 codes each |
| Ring at code 63 at ff, 85 C, 1.32 V (project row) | at most 50 ns | 34.56 ns |
| Depth with the room trim's codes at ff, 85 C, 1.08 V and 1.32 V (project row) | at least 25 dB | 26.7 dB and 19.5 dB least, pending |
| Depth with the room trim's codes, 8 samples at ss_hot (project row) | at least 25 dB | 20.1 to 25.9 dB, pending |
| Largest centre step, 8 samples at tt | at most 80 MHz | 69.0 to 69.7 MHz |
| Depth after trim, 8 samples at tt | at least 25 dB | 33.0 dB least |
| Smallest DAC step, 8 samples at tt | at least 0.1 LSB | 0.775 LSB least |
| Depth after trim, 8 samples at ff_cold (project rows) | at least 25 dB, 3 codes | 32.8 dB least, 3 codes in every sample |

notch_spi, the serial trim interface, was judged in the same run by its own benches, which have no
analog corner:

| Row | Limit | Result |
|---|---|---|
| Mismatches against the reference model, RTL and synthesized netlist | 0 | 0 (1,119 frames and 75,550 checks on each) |
| Unknown outputs after a reset with the inputs unknown until it, RTL and netlist | 0 | 0 |
| DRC and antenna violations after routing in the stock flow | 0 | 0 |
| Worst setup or hold slack at the slow corner, 5 % derate (ns) | at least 0 | 0.382 (hold; setup 1.720) |
| Worst setup or hold slack at the fast corner, 5 % derate (ns) | at least 0 | 0.129 (hold; setup 3.614) |
| Code pins of the routed block not driven from flops (project row) | 0 | 0 |

The routed block has 1,343 cells (fillers left out) on 26,955 um2 at 45 % utilisation.

The drawn blocks passed their own configurations in the same run: notch_tank (19,394 um2) with
zero DRC errors, an LVS match and a tuning ratio of 1.27 between its series resonances at cap codes 0 and 31, and notch_dac (26,022 um2) with zero DRC errors, an LVS match and
a smallest step of 0.92 LSB, each at all four corners. Both layouts are pictured in doc/.

The run ended SIGNOFF PASS for notch_tank and notch_dac and SIGNOFF OPEN for gienotch, whose
failures are all on signoff/pending: the three field rows. They stay open after three recorded
attempts (design notes, "Room trim over the field, three attempts"): at ss and 85 C the pair needs
two to four codes more than the reference gives, and at ff, 85 C, 1.32 V one to two codes less.
The four planted faults were caught: the DAC's dump switches on the true bit line and the tank
pair's missing via by LVS, the cascode gate's decoupling on the pin side of its filter resistor by
s21_4g, a coil series loss scaled per 1 nH instead of 2 nH by model_codes, and the interface's
auto-mode DAC code looked up with the cap code from before the write by logic_bench. The stretch
row nf_avg_stretch is missed at tt (3.92 dB against 3.5 dB); it gates nothing. The desense stretch
row is a make target that CI does not run; its last run gave 1.76 dB against 8 dB (on
signoff/pending, with its run). The serial bench was also run once outside CI at three crossings
(`signoff sim` with the bench of commit c36e527, or 7408c83 for the first): 19.75 ns of settling at
ss, -20 C, 1.08 V with fast passives, where the blocker was held only 25.3 dB under its notch-off
level at the end of the 20 ns run, 7.75 ns with 27.07 dB of rejection at ff, -20 C, 1.32 V with
slow passives, and 6.75 ns with 27.17 dB at ff, 85 C, 1.08 V. The first case is on
signoff/pending.

The whole run took 1,373 s (23 minutes) of wall time on 8 cores with 146.8 minutes of CPU time
(145.8 user, 1.0 system), alone on the machine, so a 2-core machine needs about 75 minutes. The
serial bench takes about 7 CPU-minutes at each corner, most of it in the 40 ns of tone bursts at
steps near 1.7 ps, and the stock flow 6.5 CPU-minutes.

## Set-up and use

On a machine with ngspice, Icarus Verilog, Yosys, the stock OpenROAD flow under `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (in `$PYTHON_EXE`) and the `signoff`
command, two commands do all the set-up:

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
| `make flow` | notch_spi through the stock OpenROAD flow alone, with the picture of the routed block in doc/ (about 4 minutes of wall time on 2 threads) |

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
| designs/ | the RTL of notch_spi (designs/src/notch_spi) and its flow configuration and SDC (designs/ihp-sg13g2/notch_spi), laid out as the stock flow keeps its own designs |
| circuits/ | one block a file: coil, lna, notch_tank, notch_dac, notch_ref, notch, buffer, mixer_iq and the top gienotch |
| layout/ | the klayout.db scripts of notch_tank and notch_dac, and the PNG renderer |
| benches/ | ngspice decks; chain.sp holds the chain with its code pins, board.sp its loads, supplies and bias sources, chain_serial.sp the chain with notch_spi on its code pins, logic/ the interface's testbench and reference model, and model/ the model's block decks |
| gienotch/ | the tester procedure and its fast mode, the transistor reader, the measurements, the command benches (with the serial master, the logic runner and the flow script), the notch model with its block runs, and the plot script |
| tests/ | Python tests; tests/cases/ holds the test circuits and data the project wrote, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review, the design notes and the layout pictures |

Tools used: ngspice 45 (with its shared library for the transistor reader, and d_cosim with Icarus for
the serial bench), Icarus Verilog, Yosys with its built-in slang reader, the stock OpenROAD flow
under `$FLOW_HOME`, the IHP SG13G2 kit,
KLayout's Python module, `signoff` (with Magic and netgen for extraction and LVS), Python 3 with
numpy, matplotlib and pytest.
