# gienotch datasheet

gienotch is a 3.1 to 4.8 GHz low-noise amplifier for a UWB presence-radar sensor on IHP SG13G2, with
a tunable, Q-enhanced notch that removes a blocker at the notch centre of a trimmed cap code by at
least 25 dB. The centres of the 32 cap codes cover the 5.15 to 5.85 GHz WLAN band, but the notch is
narrower than the step between adjacent centres, so a blocker between two centres can be removed by
less than 25 dB. An inductively degenerated cascode drives the gates of an I/Q mixer pair and a
source-follower test buffer into 50 ohm. A series L1, capacitor bank, L2 branch hangs from the
cascode source to the decoupled supply. At its resonance it takes the signal current of the input
device away from the cascode, and a cross-coupled pair across the bank cancels the loss of the coils
and switches. A 5-bit cap code sets the notch centre and a 6-bit DAC code sets the pair's tail
current. A production tester finds the centre of each cap code with a test tone and writes the DAC
code of deepest rejection into a calibration table.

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

Every figure below says where it comes from. "Extracted" means a simulation of the whole chain
with the drawn core (notch_tank and notch_dac) taken from its capacitance extraction and every
other block from its schematic with estimated wire loads. "Model" means the Python model of the
notch (gienotch/model.py), whose parameters come from block simulations at the same corner.

## Pins

| Pin | Direction | Level and bias | Use |
|---|---|---|---|
| rfin | in | 50 ohm source, ac coupled on chip | RF input |
| rfout | out | dc at vdd through the load coil | to the gates of the I and Q mixers |
| bufout | out | into a 50 ohm load | test buffer output |
| vdd | supply | 1.2 V (1.08 to 1.32 V) | LNA and notch |
| vddb | supply | as vdd | test buffer, not counted in the IP's power |
| vss | ground | 0 V | |
| rst_n | in | CMOS | asynchronous reset of notch_spi, active low |
| sclk, cs_n, sdi | in | CMOS | SPI mode 0 into notch_spi, sclk up to 50 MHz |
| sdo | out | CMOS | read data of notch_spi, low outside the data bits of a read |
| en | in | CMOS, high for notch on | closes the bank's base cell and turns on the DAC and its reference; raise it after the bias pins; driven by notch_spi |
| c0 to c4 | in | CMOS | cap code, c0 the least significant; a higher code lowers the centre; driven by notch_spi |
| d0 to d5 | in | CMOS | DAC code, d0 the least significant; 0.5 to 1.5 times the nominal tail current; driven by notch_spi |
| vb_lna | in | 1.2 V through 50 ohm | M1 bias replica |
| vb_cas | in | 1.2 V through 50 ohm | cascode gate, filtered on chip by about 2 kohm and 10 pF; 0.12 V above vdd at the lowest supply |
| vb_pair | in | 0.82 V through 50 ohm | gates of the cross-coupled pair |
| vb_dac | in | 0.6 V through 50 ohm | start-up of the DAC reference |
| vb_buf | in | 1.0 V through 50 ohm | buffer sink |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| vdd (V) | 1.08 | 1.2 | 1.32 |
| Temperature (C) | -20 | 27 | 85 |
| Source and test load (ohm) | | 50 | |
| Blocker at rfin for the rejection figure (dBm) | | -30 | |

The corners are those of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C) and ff_cold (1.32 V, -20 C), each with the matching resistor and capacitor corners.

## Electrical characteristics

Extracted, from the CI run on commit e477398 named in the README's results section. In-band figures
are taken at cap code 16, DAC midscale and en high, except the noise figure, which is taken with
the notch trimmed at the cap code whose centre lies nearest 5.15 GHz. The field depth is read with
the codes and centres of a trim at 27 C and 1.2 V on the corner's process. The typical value is the
tt column. Minimum and maximum are taken over the four corners. The later sections (trim
procedure, calibration table, model, DAC, desense and plots) come from the runs they name, on the
circuits before the reference was held off vdd, and were not rerun.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | Min | Max |
|---|---|---|---|---|---|---|---|
| S21 at 4 GHz (dB) | at least 11 | 18.32 | 18.04 | 16.99 | 19.41 | 16.99 | 19.41 |
| Worst S11, 3.1 to 4.8 GHz (dB) | at most -7 | -9.75 | -9.77 | -9.30 | -10.03 | -10.03 | -9.30 |
| Mean noise figure, 3.1 to 4.8 GHz, notch trimmed at the cap code nearest 5.15 GHz (dB) | at most 5.0 | 3.92 | 3.61 | 4.81 | 3.28 | 3.28 | 4.81 |
| Lowest notch centre, DAC midscale (GHz) | at most 5.15 | 4.899 | 4.722 | 4.727 | 5.091 | 4.722 | 5.091 |
| Highest notch centre, DAC midscale (GHz) | at least 5.85 | 6.293 | 6.170 | 6.177 | 6.422 | 6.170 | 6.422 |
| Largest adjacent centre step (MHz) | at most 80 | 69.3 | 72.8 | 73.0 | 64.8 | 64.8 | 73.0 |
| Notch depth after trim, cap codes 0, 16 and 31 (dB) | at least 25 | 37.1 | 36.7 | 37.3 | 35.4 | 35.4 | 37.3 |
| Depth with the codes of a trim at 27 C and 1.2 V (dB) | at least 25 | 37.1 | 23.7 | 21.1 | 26.6 | 21.1 | 37.1 |
| Blocker rejection, -30 dBm at the centre of cap code 16 (dB) | at least 25 | 30.7 | 27.8 | 32.0 | 31.8 | 27.8 | 32.0 |
| Supply power from vdd at the working code (mW) | at most 20 | 10.5 |  |  |  |  |  |
| Ring after a kick at working code + 8, settling (ns) | at most 50 | 1.81 | 1.68 | 1.68 | 2.01 | 1.68 | 2.01 |
| Ring after a kick at code 63, settling (ns) | at most 50 | 4.63 | 3.90 | 3.64 | 7.87 | 3.64 | 7.87 |
| Swing across the bank after en rises, code 63, cap code 0 (mV) | at most 100 | 5.2 | 4.8 | 4.7 | 5.5 | 4.7 | 5.5 |
| Tail within 1 % of its final value after en rises (ns) | at most 1000 | 104 | 127 | 107 | 98 | 98 | 127 |
| Tail current after start-up over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Smallest DAC step (LSB) | at least 0.1 | 0.925 | 0.924 | 0.926 | 0.925 | 0.924 | 0.926 |
| DAC span, code 63 over code 0 | 2.7 to 3.3 | 2.822 | 2.820 | 2.828 | 2.822 | 2.820 | 2.828 |

The notch depth row gives the least depth of the three cap codes at each corner.

The same run held the notch at the crossing of the fast corner with the hot end of the range (ff,
85 C, 1.08 and 1.32 V): least depth after its own trim 35.2 and 38.2 dB, with all three cap codes
trimmed, and a ring at code 63 that settles in 34.6 ns at 1.32 V. The design of commit 279f991 held
a limit cycle there at 6.36 GHz (`signoff sim` of ring63). With the room trim's codes the depth at
that crossing is 26.7 dB at 1.08 V and 19.5 dB at 1.32 V, and over 8 mismatch samples at ss_hot it
is 20.1 to 25.9 dB. The field rows are open in signoff/pending.

In-band noise, model, cap code 16 at its working code. The notch's share is its part of the
added noise factor, from the notch block's own noise at x.

| Corner | Model noise figure (dB) | Notch's share of the added noise |
|---|---|---|
| tt | 3.42 | 0.23 |
| ss_cold | 3.51 | 0.27 |
| ss_hot | 4.51 | 0.28 |
| ff_cold | 2.69 | 0.19 |

These are taken at the working code, while the electrical characteristics above are at midscale.

## Mismatch

Extracted, eight fixed-seed samples each, from the same CI run.

| Figure | Corner | Limit | Result |
|---|---|---|---|
| Largest adjacent centre step | tt | at most 80 MHz | 68.9 to 69.8 MHz |
| Notch depth after trim | tt | at least 25 dB | 34.2 dB least |
| Smallest DAC step | tt | at least 0.1 LSB | 0.776 LSB least |
| Notch depth after trim, cap codes trimmed | ff_cold | at least 25 dB, 3 codes | 35.7 dB least, 3 codes in every sample |

## Trim procedure

The tester works on one cap code at a time with the notch enabled and the DAC at midscale (code
32). It reads the output at bufout with en high and with en low over 4.4 to 6.8 GHz in 5 MHz steps,
and takes the notch centre as the minimum of the ratio of the two, refined by a parabola through
the lowest point and its neighbours. A minimum on the edge of the sweep, or one less than 3 dB below
both sweep ends, gives no centre. At the centre it steps the DAC through all 64 codes and keeps the
code with the smallest output as the working code. A smallest output at code 0 or 63 gives no
working code. One reading with en low at the centre then gives the depth. This full procedure
takes 2 x 481 + 64 + 1 = 1,027 readings for each cap code.

The fast mode reads the ratio at every eighth point of the same grid, both ends included, and then
the points of the full grid within four steps of the coarse minimum, widening the window while the
minimum sits on its edge, before the same parabola refinement. Its DAC search is a golden-section
search over the 64 codes that relies on the single minimum of the output against code. It reads
both neighbours of the code it finds and every code between two readings that contradict a single
minimum. It needs 147 to 154 readings for each cap code, about a seventh of the full procedure.

| Cap codes | Where | Full procedure | Fast mode | Working codes, full and fast |
|---|---|---|---|---|
| 0 to 31 | model, each corner | 1,027 each | 147 to 154 (mean 147.7 to 148.9 by corner) | equal at every cap code and corner |
| 0, 16, 31 | extracted, tt | 1,027 each | 148, 147, 153 | 35, 41, 43 in both modes |

The model figures come from `make datasheet` on commit 2f9e6b9 (`signoff sim` of the model bench at
each corner). The transistor figures come from the fast bench of the CI run named in the README,
which holds them in the row fast_code_gap. The fast mode's readings for each cap code on the model
follow; the full procedure takes 1,027 at every one.

| Cap code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 148 | 148 | 154 | 153 |
| 1 | 148 | 153 | 147 | 147 |
| 2 | 147 | 148 | 147 | 147 |
| 3 | 154 | 148 | 147 | 147 |
| 4 | 148 | 147 | 147 | 147 |
| 5 | 148 | 147 | 147 | 147 |
| 6 | 148 | 147 | 153 | 147 |
| 7 | 153 | 147 | 147 | 148 |
| 8 | 147 | 147 | 154 | 148 |
| 9 | 147 | 147 | 148 | 148 |
| 10 | 147 | 147 | 147 | 154 |
| 11 | 147 | 147 | 153 | 148 |
| 12 | 147 | 147 | 147 | 148 |
| 13 | 147 | 148 | 147 | 148 |
| 14 | 153 | 154 | 147 | 148 |
| 15 | 147 | 147 | 153 | 148 |
| 16 | 147 | 147 | 147 | 148 |
| 17 | 147 | 147 | 147 | 148 |
| 18 | 147 | 147 | 147 | 147 |
| 19 | 153 | 147 | 148 | 147 |
| 20 | 153 | 147 | 154 | 147 |
| 21 | 147 | 147 | 154 | 147 |
| 22 | 147 | 153 | 148 | 147 |
| 23 | 147 | 147 | 147 | 153 |
| 24 | 147 | 147 | 147 | 147 |
| 25 | 147 | 147 | 148 | 147 |
| 26 | 147 | 147 | 148 | 147 |
| 27 | 153 | 147 | 148 | 147 |
| 28 | 147 | 147 | 154 | 153 |
| 29 | 147 | 147 | 148 | 147 |
| 30 | 147 | 147 | 147 | 147 |
| 31 | 153 | 147 | 147 | 147 |

### Calibration table

The working code for every cap code at every corner, as the tester writes it, from the full
procedure on the extracted chain (`make sweep`: `signoff sim benches/targets.toml sweep` at each
corner, circuits of commit 5b5ceb0, which later commits left unchanged). Every cap code got a
working code at every corner, so the sweep listed no misses. Where the model's working code
differs, it is given in brackets (model runs as above); it differs by one code at four of the 128
entries, each a near-tie of two readings.

| Cap code | tt centre (GHz) | tt code | ss_cold centre (GHz) | ss_cold code | ss_hot centre (GHz) | ss_hot code | ff_cold centre (GHz) | ff_cold code |
|---|---|---|---|---|---|---|---|---|
| 0 | 6.2934 | 35 | 6.1707 | 35 | 6.1777 | 37 | 6.4207 | 33 |
| 1 | 6.2287 | 35 | 6.1021 | 36 | 6.1091 | 38 | 6.3605 | 33 |
| 2 | 6.1594 | 36 | 6.0292 | 37 | 6.0361 | 38 | 6.2955 | 33 |
| 3 | 6.0986 | 36 | 5.9649 | 37 | 5.9718 | 39 | 6.2387 | 33 |
| 4 | 6.0332 | 37 | 5.8964 | 38 | 5.9032 | 40 | 6.1769 | 34 |
| 5 | 5.9758 | 37 | 5.8360 | 39 | 5.8428 | 41 | 6.1231 | 34 |
| 6 | 5.9143 | 37 | 5.7717 | 39 | 5.7784 | 42 | 6.0648 | 34 |
| 7 | 5.8602 | 38 | 5.7149 | 40 | 5.7216 | 42 | 6.0138 | 34 |
| 8 | 5.8022 | 38 | 5.6546 | 40 | 5.6611 | 43 | 5.9587 | 34 |
| 9 | 5.7511 | 38 | 5.6011 | 41 | 5.6076 | 44 | 5.9102 | 34 |
| 10 | 5.6962 | 39 | 5.5442 | 42 | 5.5506 | 44 | 5.8579 | 35 |
| 11 | 5.6478 | 39 | 5.4937 | 42 | 5.4999 | 45 | 5.8118 | 35 |
| 12 | 5.5956 | 39 | 5.4397 | 43 | 5.4459 | 46 | 5.7618 | 35 |
| 13 | 5.5496 | 40 | 5.3919 | 43 | 5.3980 | 46 | 5.7180 | 35 |
| 14 | 5.5001 | 40 | 5.3409 | 43 | 5.3469 | 47 | 5.6704 | 35 |
| 15 | 5.4563 | 40 | 5.2955 | 44 | 5.3015 | 47 | 5.6286 | 35 |
| 16 | 5.4134 | 41 | 5.2511 | 45 | 5.2569 | 48 | 5.5875 | 35 |
| 17 | 5.3738 | 41 | 5.2101 | 45 | 5.2158 | 48 | 5.5496 | 35 |
| 18 | 5.3355 | 41 | 5.1705 | 45 | 5.1761 | 49 | 5.5128 | 36 |
| 19 | 5.2975 | 41 | 5.1313 | 46 | 5.1368 | 49 | 5.4764 | 36 |
| 20 | 5.2607 | 41 | 5.0933 | 46 | 5.0987 | 50 (49) | 5.4410 | 36 |
| 21 | 5.2243 | 42 (41) | 5.0558 | 46 | 5.0611 | 50 | 5.4060 | 36 |
| 22 | 5.1890 | 42 | 5.0194 | 46 | 5.0247 | 50 | 5.3720 | 36 |
| 23 | 5.1540 | 42 | 4.9835 | 47 | 4.9887 | 51 | 5.3383 | 36 |
| 24 | 5.1202 | 42 | 4.9487 | 47 | 4.9539 | 51 | 5.3056 | 36 |
| 25 | 5.0866 | 42 | 4.9143 | 47 | 4.9194 | 51 | 5.2731 | 36 |
| 26 | 5.0539 | 42 | 4.8808 | 48 | 4.8858 | 52 (51) | 5.2414 | 36 |
| 27 | 5.0216 | 42 | 4.8477 | 48 | 4.8527 | 52 | 5.2101 | 36 |
| 28 | 4.9901 | 43 (42) | 4.8156 | 48 | 4.8205 | 52 | 5.1796 | 36 |
| 29 | 4.9590 | 43 | 4.7838 | 48 | 4.7886 | 52 | 5.1493 | 36 |
| 30 | 4.9287 | 43 | 4.7529 | 48 | 4.7576 | 53 | 5.1198 | 36 |
| 31 | 4.8987 | 43 | 4.7222 | 49 | 4.7270 | 53 | 5.0905 | 36 |

The depth after trim over all 32 cap codes in the same sweep was 33.5 to 39.5 dB at tt, 34.2 to
41.3 dB at ss_cold, 33.3 to 51.0 dB at ss_hot and 35.6 to 45.3 dB at ff_cold. The model gave 33.6
to 39.6, 34.5 to 41.6, 33.4 to 50.4 and 35.7 to 45.0 dB.

## Model

The model composes the notch from the coil, the tank with its DAC and reference, and the LNA as a
two-port at the cascode source, each simulated alone at the corner by the model bench, and runs
the tester's procedure on the result. The design notes give its equations. It predicts the
centre, the depth and the tester's reading for all 32 x 64 pairs of cap code and DAC code.

| Corner | Largest centre gap to the extracted chain, 32 cap codes, midscale (%) | Cap codes given a working code | Working-code gap to the chain, cap codes 0, 16, 31 | Fast and full working codes, largest gap |
|---|---|---|---|---|
| tt | 0.0035 | 32 | 0 | 0 |
| ss_cold | 0.0040 | 32 | 0 | 0 |
| ss_hot | 0.0047 | 32 | 0 | 0 |
| ff_cold | 0.0038 | 32 | 0 | 0 |

These come from `make datasheet` on commit 2f9e6b9; the CI run holds the same rows (model_codes,
model_fc at most 2 %, and the project rows model_code_gap and model_fast_code_gap, each at most one
code). Against the full transistor sweep above, the model's centres lie within 0.005 % at every
cap code and corner, and its working codes agree except at the four entries in brackets.

Block figures at tt, from the same run: each 1.7 nH coil reads 1.656 nH with a Q of 5.02 at
5.5 GHz. The tank at DAC midscale has a series capacitance of 81.1 fF at cap code 0, 142.2 fF at
cap code 16 and 193.8 fF at cap code 31. Its series conductance at cap code 16 is -2.42 mS at DAC
code 0, -4.12 mS at code 32 and -5.52 mS at code 63. |Z_x| is 13.5 ohm at 5.5 GHz.

## DAC

| Corner | Code 0 (mA) | Code 32 (mA) | Code 63 (mA) |
|---|---|---|---|
| tt | 0.607 | 1.177 | 1.712 |
| ss_cold | 0.479 | 0.929 | 1.351 |
| ss_hot | 0.591 | 1.149 | 1.672 |
| ff_cold | 0.630 | 1.223 | 1.779 |

Model block runs (extracted DAC with its reference, loaded by the extracted tank), from `make
datasheet` on commit 2f9e6b9.

## Serial trim interface

notch_spi sets the analog code pins from a mode-0 SPI port. It holds the control bits, the cap code,
a manual DAC code and a calibration table of one DAC code for each of the 32 cap codes, which the
tester writes once. In auto mode the DAC code follows the table entry of the current cap code, so
firmware changes the channel with one cap-code write. en, c and d are flops loaded on the same
rising edge as the register write that moves them, so the analog never sees a mix of an old and a
new code. The block is SystemVerilog in the kit's standard cells (designs/src/notch_spi), and the
stock OpenROAD flow places and routes it.

| Port | Direction | Use |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| sclk, cs_n, sdi | in | SPI mode 0, sclk up to 50 MHz |
| sdo | out | read data, low outside the data bits of a read |
| en, c[4:0], d[5:0] | out | the analog pins en, c0 to c4 and d0 to d5, from flops |

A frame is 16 bits, most significant first, sampled on rising sclk edges while cs_n is low. Bit 15
is 1 for a read, bits 14:8 hold the address and bits 7:0 the data. A write takes effect on the 16th
rising edge of its frame. A frame whose cs_n rises before the 16th edge changes nothing, and edges
after the 16th are ignored until cs_n rises again. A read returns the addressed register on sdo
during bits 7:0 of the same frame, each bit changed on the falling edge before the rising edge that
samples it.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x00 | control | bit 0 en, bit 1 auto | 0 |
| 0x01 | cap code | 4:0 | 0 |
| 0x02 | manual DAC code | 5:0 | 32 |
| 0x20 + k | table entry of cap code k (k = 0 to 31) | 5:0 | 32 |
| 0x7F | identification, read only | 7:0 | 0x4E |

Undefined bits read 0. Writes to undefined or read-only addresses change nothing, and reads of
undefined addresses return 0. After reset the pins hold en low, cap code 0 and DAC code 32. In an
RTL simulation the frame flops (bit counter, shift register, read state and sdo) clear only on a
falling edge of rst_n & ~cs_n, so a testbench must not hold cs_n high from time zero through its
first reset; silicon and the synthesized netlist clear them on the level.

### Serial timing

The flow times the block against these budgets, with a 5 % derate at the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) corners (designs/ihp-sg13g2/notch_spi/constraint.sdc).

| Parameter | Value |
|---|---|
| sclk period | 20 ns at least |
| sdi valid after the falling sclk edge | 5 ns at most |
| cs_n falling before the first rising sclk edge | half a period at least |
| cs_n rising after the last falling sclk edge | half a period at least |
| sdo valid before the rising sclk edge | 5 ns, for the master's setup and the board |
| rst_n released before a frame starts | half a period at least |

### Use

The tester trims each cap code and writes its working code into the table entry (0x20 + k). Firmware
then writes 0x03 to the control register (en and auto) and selects the channel by writing the cap
code. The bias pins must be present before en is written high.

### Routed block

The figures come from the flow bench of the CI run on commit c36e527 (`.ci/run`, 8 cores), which
runs the stock OpenROAD flow on ihp-sg13g2 with both corners and then times the routed block with
its parasitics, one corner at a time.

| Figure | Value |
|---|---|
| Cells, fillers left out | 1,343 (240 flops) |
| Area (um2) | 26,955, at 45 % utilisation |
| DRC and antenna violations after routing | 0 |
| Worst setup slack, slow and fast corner (ns) | 1.720 and 3.614 |
| Worst hold slack, slow and fast corner (ns) | 0.382 and 0.129 |
| Code pins not driven from flops | 0 |

The tightest setup path runs from sdi through the address compare and the 32-to-1 table read into
d[0], with half a period less the 5 ns input budget. One flow run takes about 4 minutes of wall
time and 6.5 CPU-minutes on 2 threads.

![notch_spi](notch_spi_layout.png)

### Channel change

The serial bench runs the extracted chain with notch_spi inside ngspice (Icarus through d_cosim),
its outputs bridged onto the code pins at vdd levels with 100 ps edges. On one die it trims cap
codes 16 and 31 with the tester procedure, then in one transient resets the interface, writes both
table entries and cap code 16, measures the blocker with the notch off, writes en and auto, and
measures it with the notch on 300 ns later. It then writes cap code 31, which moves c and d on one
edge, and times the blocker at cap code 31's centre until it stays 25 dB under its notch-off level.
The time counts from the master's 16th rising edge and so includes about 1.1 ns of the interface's
output delay in the simulation. Figures from the same CI run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Working codes written, cap codes 16 and 31 | 41, 43 | 41, 45 | 44, 48 | 38, 38 |
| Blocker rejection at cap code 16 (dB) | 30.2 | 27.3 | 31.3 | 31.4 |
| Settling after the write of cap code 31 (ns) | 6.5 | 10.3 | 10.0 | 3.8 |
| Rejection at cap code 31, 20 ns after the write (dB) | 30.5 | 31.9 | 38.1 | 29.3 |

The rejection reads 0.4 to 0.7 dB under the tones bench's at the same codes, because the serial
transient's step is set by trap's truncation error (near 1.7 ps in the bursts) rather than held at
2 ps.

## Blocker desense

`make desense` finds, at tt, the blocker level at 5.5 GHz that lowers a -50 dBm, 4 GHz tone by
1 dB, with the notch trimmed on the nearest cap code and with it off. The run on the circuits of
commit 5b5ceb0 (`signoff sim benches/targets.toml desense`, 1,012 s of CPU for its transients) gave
-10.7 dBm with the notch on and -12.5 dBm with it off, an improvement of 1.76 dB against the
stretch goal of 8 dB, which is missed. The notch removes the blocker at the cascode source, after
the input device, and the 1 dB point moves by less than 2 dB when it does, which points to the
input stage ahead of the notch as the stage that sets it. A notch at the cascode source cannot
protect that stage, so the circuits were left as they are.

## Layout

The core is drawn with klayout.db scripts on the kit's PCells (`make layout`), DRC-clean and
LVS-matched in its own configurations.

| Block | Width (um) | Height (um) | Area (um2) | Picture |
|---|---|---|---|---|
| notch_tank | 113.4 | 171.0 | 19,394 | notch_tank_layout.png |
| notch_dac | 75.9 | 342.8 | 26,022 | notch_dac_layout.png |

![notch_tank](notch_tank_layout.png)

![notch_dac](notch_dac_layout.png)

## Plots

The plots are generated by `python3 -m gienotch.plots build doc` (the last step of `make
datasheet`) from the runs named above: the curves bench at tt (`make datasheet` on commit
2f9e6b9, extracted), the model at each corner (same), and the transistor sweep at each corner
(`make sweep`, as above). Each plot names its runs and commit in its footer.

S21 and S11 with the notch on and off, extracted, tt, cap code 16 at its working code (41):

![gain](plot_gain.png)

Noise figure with the notch on and off, extracted, same conditions:

![noise](plot_noise.png)

Notch response (on over off) at cap codes 0, 16 and 31, each at its working code, extracted, tt:

![notch](plot_notch.png)

Notch centre against cap code at every corner, transistors (extracted sweep) and model:

![centre](plot_centre.png)

Depth after trim against cap code at every corner, model:

![depth](plot_depth.png)

DAC current against code at every corner, model block runs:

![dac](plot_dac.png)
