Design review
=============

The plan was reviewed before any circuit was drawn, by calculation of concrete cases at the worst
corner. Each finding below has the case that failed, its severity, the change that answers
it, and the bench or run of this repository that covers it. The run that gave each figure is
named in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Noise bench at tt, cap code 16, DAC midscale, with 3 nH of notch coil and a 25 mS
       transconductance. The pair's negative conductance appears in the loop as a noisy negative
       resistance that grows as 1/f^2 below resonance, so the notch adds about 0.9 to F - 1 as a
       band mean instead of 0.15, and NF exceeds 5 dB at ss_hot.
     - serious
     - L1 = L2 = 2.0 nH and a wide M1 for about 36 mS of transconductance. The notch term is
       budgeted frequency by frequency, and ss_hot is taken as the noise corner.
     - ``noise`` bench at every corner, en high and en low, with the contributions of the pair,
       DAC, notch coils, switches, M1, Lg and load printed.
   * - DR2
     - A DAC reference made from a bench voltage over rppd spans about 3 to 1 in the current the
       pair needs over corners and cap codes. At ss_hot, cap code 31 has no working code, and at
       ff_cold midscale over-cancels by 40 to 50 %.
     - serious
     - The DAC's nominal current comes from a reference that holds the pair's gm (a degenerated
       replica of the pair device), and the off cells' loss flattens the need over cap codes.
       Working codes must stay between 8 and 55.
     - ``trim`` bench at every corner and over mismatch, printing each working code and the
       delta estimate; ``startup`` bench.
   * - DR3
     - Stepping the DAC at the frequency found at midscale leaves a reactive residual of about
       0.44 |delta| R_loss. With a 17 % delta at ss_hot, cap code 16, the depth is about 22 dB.
     - serious
     - Midscale tracks the need (DR2) to keep |delta| under 9 %, Z_x is held near 33 ohm by a
       narrow M2, and the depth target is 28 dB at every corner.
     - ``trim`` and ``tones`` benches at every corner.
   * - DR4
     - At ff_cold, cap code 0, midscale over-cancels and the dip of the raw output turns into a
       peak, so the raw minimum lands on the sweep edge. Where a dip survives, the LNA's own
       slope pulls the raw minimum about 40 MHz off resonance.
     - serious
     - The centre is the minimum of the ratio of the en-high trace to the en-low trace, refined
       by a parabola. A minimum on an edge means no working code.
     - Procedure tests on sloped, under- and over-cancelled synthetic traces from both sides;
       ``centre`` and ``trim`` benches at ff_cold.
   * - DR5
     - At tt and 3.1 GHz an input Q of 1.14 puts S11 at exactly -7 dB before coil loss and the
       pad, and about -6 dB with them.
     - serious
     - Input Q of 0.8 or less, with Lg plus Ls near 3.3 nH and the pad inside the match.
     - ``ac`` bench at every corner, with S11 at 3.1 and 4.8 GHz printed.
   * - DR6
     - With cap_cmim at plus or minus 10 % the plan's capacitance ratio of 1.58 left no margin at
       ff_cold, and the pair's pull took fc_high to about 5.77 GHz at the ss corners.
     - serious
     - A typical range of 4.80 to 6.20 GHz at midscale (ratio 1.67, pull included).
     - ``centre`` bench at every corner and over mismatch, with the margins to 5.15 and
       5.85 GHz printed.
   * - DR7
     - The CI estimate left out the mismatch rows and took the ring transient at 30 s.
     - minor
     - Ring stops at 55 ns and desense runs at typical only. The wall time of a whole CI run is
       recorded with the core count.
     - The README's record of the CI run.
   * - DR8
     - Arithmetic slips in the budget table (S21 of 16.3 dB, not 17; off resonance near 8.5 GHz).
     - minor
     - Corrected in the plan. None fails a row.
     - None needed.
   * - R2.1
     - A code change by ``alterparam`` and ``reset`` might draw the mismatch again, so that one
       sample mixes many dies and the trim keeps the luckiest draw.
     - serious if true
     - With ngspice 45 on this machine a reset kept the draw (two devices, seeds 3 and 7, read
       before and after, as tests/test_mismatch_draw.py does). Code pins are still driven from bench sources and changed with
       ``alter`` only, without reset, and every bench that loops over codes reads its first code
       again at the end and fails if the reading does not repeat.
     - ``centre`` and ``dac`` benches (repeat block), the transistor reader's repeat check in
       ``trim``.

Review of the first cut
-----------------------

The first cut changed the plan in four places: the DAC reference became the sum of a PTAT-over-rppd
beta multiplier and a VGS-over-rppd loop, Z_x came out near 15 ohm instead of 33 ohm, an rppd bleed
of about 270 ohm from vdd to x carries 2.5 mA past M2, and the pair and its tail grew (36 um devices,
about 1.1 mA). These changes were reviewed in the same way, by calculation and with a few
single-corner runs of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim at ff, 85 C, 1.32 V, a point inside the specification's ranges that no locked corner
       reaches. Cap code 0 has no working code (the minimum of on/off lies on the sweep edge) and
       cap code 16 trims to code 22 with 22.2 dB. The working code falls by about 15 codes from
       1.08 to 1.32 V, a third of it through the drain-voltage dependence of the DAC's PMOS mirrors
       (midscale +7 %) and the rest because x follows vdd while vb_pair is fixed.
     - serious
     - Not fixed yet, listed. Candidates: bias M2's gate from a fixed level so that x stops
       following vdd, cascode the reference mirrors, raise Z_x.
     - Rows ``depth_fast_hot`` and ``trim_codes_fast_hot`` of the project's configuration (trim
       at ff, 85 C, 1.08 and 1.32 V).
   * - R2
     - Tones at ff_cold give 22.6 dB against 25 dB. Worked back through Z_x, the compression of
       the pair at the -30 dBm blocker adds 0.4 to 0.6 ohm of residual at every corner, about
       70 mV across the bank against an overdrive near 0.2 V. At ff_cold it adds to the 0.5 ohm
       left by an over-cancelled midscale and is divided by 13.7 ohm instead of 33 ohm. ss_cold
       keeps only 0.65 dB of margin.
     - serious
     - Not fixed yet, listed. Needs a larger Z_x, a midscale closer to the need at ff_cold, or a
       more linear pair.
     - ``tones`` bench at every corner (row ``function``).
   * - R3
     - The over-cancel edge of the working code scales with Z_x. At 15 ohm it lies near code 20
       to 23 at ff_cold, where the corners already put the working code at 23 to 25, so about one
       sigma of mismatch is left there. Two mismatch samples at ff_cold gave 26.3 dB.
     - serious (yield)
     - Not fixed yet. The same changes as R1 and R2 widen the window.
     - Not covered in CI, where the mismatch rows run at tt only. Listed.
   * - R4
     - The dac bench needs gmin stepping at each of its 65 operating points and takes 90 to 255 s
       a run, against 15 s planned.
     - minor
     - None yet. The whole run stays near the planned CPU time.
     - The wall time of a CI run, recorded in the README.

The same review also looked at two crossings of the specification's ranges, code + 8 at ss_hot,
the start-up of both reference loops, the pair's latch state and the noise at ss_hot. Its figures
were not recorded with the runs that made them, and the circuits have since changed, so they are
not repeated here. The crossings of the reworked design are listed under its own review below.

Repairs from the review of the first cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - interface
     - Oscillation from DAC code 49 at ff_cold, 22.6 dB of blocker rejection at ff_cold, 22.2 dB
       of depth at ff, 85 C, 1.32 V, pair and sinks within 31 mV of triode at ss_hot.
     - serious
     - The notch interface rework of the design notes: 1.7 nH coils, a fixed cascode gate on the
       new pin vb_cas, a wider pair and cascode, a larger bleed, and the sink diode held at the
       tail's level.
     - Rows ``ring_code63`` at every corner, ``function``, ``depth_fast_hot``,
       ``trim_codes_fast_hot``, ``depth_mismatch_ff_cold`` and ``trim_codes_mismatch_ff_cold``.
   * - V1
     - A 50 ohm source with ``temp=16.85`` makes 317 K of noise at every temperature, so every
       NF read about 0.2 dB high (3.35 against 3.16 dB at tt).
     - serious
     - The source resistor is noiseless and F = 1 + inoise^2 / (4 k 290 K 50 ohm).
     - ``test_noise_figure_of_a_known_network`` runs a resistor network of known NF at -20 and
       85 C through the chain's own source line.
   * - V2
     - The dac rows judged a second copy of the notch whose x was an ideal VCVS copy of the
       chain's x.
     - serious
     - The dac bench reads the chain's own DAC, the sum of the drain currents of every device on
       the DAC's tail port, found in the netlist at run time.
     - ``dac`` bench; tests of the device search in tests/test_spice.py.
   * - V3
     - The settle time took its 10 % from a peak that included the LNA's own response to the
       kick, so a 69 ns ring read far shorter.
     - serious
     - The ring is judged on the run with the notch on less the same kick with the notch off.
     - ``test_ring_settle_time_takes_the_ring_alone`` keeps the synthetic trace (69 ns).
   * - V4
     - Working code + 8 above 63 was capped with a note, and a cap code with no working code
       printed nothing, so the ring row could pass on fewer codes.
     - serious
     - Both make the ring bench exit non-zero after the other codes have run, and so does a
       ring that never falls below 10 % within the run.
     - Tests in tests/test_bench.py on the test notch.
   * - V5
     - Start-up was shown only by ramping vdd with en and the codes already high, and reverse
       conduction in the pair read as tail current.
     - serious
     - The startup bench ramps every supply, bias pin and code pin from zero, raises en at 2 us
       and reads the DAC's own output current.
     - ``startup`` bench at every corner (row ``startup``).
   * - V6
     - A loss sweep accepted a lost centre, and the command benches' arithmetic had no tests.
     - minor
     - Tests of rejection, gain, supply power, the code + 8 cap, the unsettled ring and the
       range extremes in several orders.
     - tests/test_bench.py, tests/test_procedure.py, tests/test_post.py.
   * - V7
     - Figures without a run behind them in the pending list and this table, and wording that
       said who did the work.
     - minor
     - Each figure now names its run or is dropped.
     - This document, the README and signoff/pending.
   * - V8
     - The transistor reader fell back to a fixed path for libngspice.
     - minor
     - The library is found through the system's loader, with NGSPICE_LIBRARY as an override,
       and a clear error when none is found.
     - Tests with the made-up library name nosuchspice.
   * - V9
     - Comments that disagreed with their devices (coupling cmim, buffer output cmim, replica
       ratio).
     - minor
     - Corrected from an operating point of the chain at tt, ss_hot and ff_cold.
     - Not covered by a test.
   * - V10
     - ``make run`` ran every mismatch sample and crossing row.
     - minor
     - It trims one die at typical and runs the tones, then prints a table of centre, working
       code, depth and rejection.
     - ``make run``.
   * - V11
     - The supply was ideal, and the notch's steered current returned through the load's own
       supply node.
     - serious if the depth falls
     - None needed. With 1 nH and 0.3 ohm in series with each supply source, the trim at tt
       found working codes 40, 49 and 55 (32, 38 and 40 without), a least depth of 32.5 dB, and
       the tones bench 30.9 dB of rejection, so the notch return keeps its shared supply node.
     - A one-off ``signoff sim`` of trim and tones at tt on a copy of the chain with the
       bondwires added, circuits of commit 8dea608.
   * - V12
     - The mixer transconductors take a fixed VGS, so their current spreads 3.1 to 1 over the
       corners.
     - minor
     - Not changed. Their input capacitance, which is the LNA's load, moves only from 39.2 to
       42.5 fF at 4 GHz between ss_hot and ff_cold while their current moves from 174 to
       539 uA, so the load's resonance moves by about 0.3 %.
     - ``signoff sim`` of a private deck of mixer_iq alone at the four corners (mix).

Review of the notch interface rework
------------------------------------

The rework of the design notes was reviewed as the plan was, with the specification, the locked
rows and the changed plan only, by working cases through it and with runs of the project's benches
and private decks on the extracted chain at commit 678bf91.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The centre bench set its loop counter after the notch-off analysis, so the counter lived in
       that analysis's plot and vanished at the next one, and every centre row went unmeasured.
     - serious
     - The counter is set before any analysis.
     - ``centre`` bench at every corner.
   * - R3.2
     - At ff, 85 C, 1.32 V, a crossing that no locked corner reaches, the working codes are 30, 34
       and 35, and code 63 at cap code 0 rings with a 10 ns time constant, so the code-63 row
       would fail there (2 of 4 mismatch samples failed it).
     - serious
     - Not fixed. The working code at cap code 0 still falls by about 8 codes from 1.08 to
       1.32 V at ff and 85 C, from the reference's supply sensitivity (5 %) and the bleed that
       ties the cascode source to vdd. Listed with the crossings.
     - Listed in signoff/pending (``ring63_fast_hot``).
   * - R3.3
     - The replica cascode of the sink diode runs in triode at tt and ff, so the diode's drain
       sits 40 to 210 mV below the tail, and the sink-to-diode ratio runs from 1.03 (ss_cold) to
       1.17 (ff, 85 C, 1.32 V).
     - serious
     - The design notes now describe what the replica does. It is kept because it narrows the
       ratio's spread against a plain diode.
     - ``dac`` and ``trim`` benches at every corner.
   * - R3.4
     - The a-side pair device was 36 mV from triode at ss_hot, code 32, and in triode at ff,
       85 C, 1.08 V.
     - serious
     - vb_cas raised from 1.08 to 1.2 V. The margin at ss_hot is now 121 mV at code 32 and
       132 mV at code 63, and 166 and 173 mV at ss_cold.
     - An operating point of the extracted chain at ss_hot and ss_cold (review deck rop).
   * - R3.5
     - With en high and vb_pair at zero, the replica is off, iref rises to vdd and the DAC's
       dump side draws up to 80 mA at ff_cold.
     - minor
     - Not changed. en must be raised after vb_pair is present, as the startup bench does, and
       with en low the DAC and its reference are held off. The README's pin table says so.
     - ``startup`` bench (en rises 1 us after the biases).
   * - R3.6
     - The noise row holds cap code 16, whose centre is 5.24 GHz at ss_hot. With the notch on a
       5.15 GHz blocker (cap code 18 at its working code) the noise figure was 4.94 dB, 0.06 dB
       from the limit, with vb_cas at 1.08 V.
     - minor
     - Recorded. Raising vb_cas to 1.2 V lowered the noise figure at cap code 16 from 4.54 to
       4.31 dB at ss_hot. The case at cap code 18 was not rerun.
     - Not covered by a row.
   * - R3.7
     - The threshold budget used Re(Z_x) of 12 to 15 ohm, where 11.4 to 13.9 ohm was measured,
       and put the threshold at 1.45 where 1.39 follows.
     - minor
     - The budget in the design notes uses the measured figures and the measured growth of the
       pair's conductance with tail current.
     - ``ring63`` bench at every corner.
   * - R3.8
     - The CPU estimate of a CI run was not updated for the code-63 row, the ff_cold mismatch
       trim and the crossing trims.
     - minor
     - The CI run's wall time and CPU time are recorded in the README.
     - The README's record of the CI run.
   * - R3.9
     - Documents that disagreed with the circuits: the bleed (about 280 ohm, not 200), the tail
       current (1.2 mA), the README's diagram and pending list. The sink diode sits outside the
       drawn array, so its match to the sinks is neither drawn nor extracted.
     - minor
     - Documents corrected. The diode stays in the reference block, because its mismatch to the
       sinks only scales every code alike and moves the working code, which the trim absorbs.
     - README, design notes, signoff/pending.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest benches were run once outside CI, on the extracted chain with the circuits
of commit 839cee5, at four crossings that no locked corner reaches, with
``signoff sim build/private/crossings.toml ac noise dac startup centre trim ring63 --corner C``
and a private configuration that includes signoff/gienotch.toml and adds the corners. Every
figure met its row. The fast-passive crossings leave the least margin on the lowest centre
(50 to 58 MHz under 5.15 GHz). A first run of the same benches on the circuits of commit 0206711,
with the cascode gate at 1.08 V, also met every row, except that the noise bench at ff, -20 C,
1.32 V with slow passives refused its run, because ngspice returned a not-a-number for the
replica cascode's integrated noise; that run's spectrum gave 3.31 dB. The run below had no such
value.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - Worst S11 (dB)
     - NF (dB)
     - Centre range (GHz)
     - Working codes
     - Least depth (dB)
     - Code-63 settle (ns)
   * - ss, -20 C, 1.08 V, fast passives
     - 18.4
     - -9.1
     - 2.80
     - 5.093 to 6.410
     - 30, 35, 36
     - 39.7
     - 13.1
   * - ss, 85 C, 1.08 V, fast passives
     - 17.4
     - -8.7
     - 3.68
     - 5.100 to 6.419
     - 32, 38, 40
     - 38.0
     - 7.3
   * - ff, -20 C, 1.32 V, slow passives
     - 19.1
     - -10.8
     - 3.12
     - 4.720 to 6.179
     - 37, 43, 46
     - 33.0
     - 3.8
   * - ff, 85 C, 1.08 V, fast passives
     - 17.8
     - -9.9
     - 3.41
     - 5.092 to 6.417
     - 34, 39, 41
     - 36.0
     - 13.9

The DAC's smallest step was 0.92 to 0.93 LSB and its span 2.82 to 2.84 at all four, and the tail
came back to its operating point 10 us after power-up at all four. The fifth crossing, ff at
85 C and 1.32 V, is held by the project rows depth_fast_hot and trim_codes_fast_hot, and its
code-63 ring is listed in signoff/pending (R3.2).

Review of the notch model
-------------------------

The model and its block runs were reviewed by a reviewer with no part in them, at commit 96063f9,
against circuit theory and against runs of the extracted chain: the midscale centres of the
transistor sweep at all four corners, .noise of the chain split by device, and direct block runs
through the same header and netlist. The reviewer found the two-port composition, the port-current
signs, the LNA's two-port terms, the sum of bank and pair, the pair's interpolation against tail
current (at most 0.05 code when read at every eighth code), port a's dc level (at most 0.16 code),
the notch's own noise (within 0.1 % of the chain) and the DAC currents sound. The findings below
were then answered, and the figures after each fix are from ``signoff sim`` of the model bench at
tt on commit f40546b.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The model_fc row holds the largest gap over the 32 cap codes, but the bench compared cap
       codes 0, 16 and 31 only. With cap bits 0 and 2 swapped in the model's bank the figure stayed
       at 0.003 % while cap code 4 lay 3.2 % off the transistor sweep.
     - serious
     - The chain's midscale centre is now read at all 32 cap codes, on the tester's grid within
       5 % of the model's centre, and over the whole sweep where the dip is not inside that window.
       Largest gap 0.0035 % at tt.
     - Row ``model_fc`` at every corner.
   * - R4.2
     - The model's noise figure was optimistic at every corner: 3.09 against 3.41 dB at tt (cap
       code 16, code 41), 4.04 against 4.50 dB at ss_hot, because the LNA's noise was taken with x
       open, while the notch at x lets the cascode's noise through.
     - serious
     - The LNA's output noise is read with four noiseless ends at x and split into two correlated
       sources, then taken at the notch's impedance and referred to the notch-on gain. The model
       now gives 3.42 dB at tt.
     - ``nf_model_db`` of the model bench, and a unit test that solves known terms back.
   * - R4.3
     - No figure checked the pair against the transistors: at midscale its change is zero, so the
       centres read the bank only. With the pair's change reversed in sign the model's working codes
       fell to 29, 24 and 22 against the chain's 35, 41 and 43, and every row still passed.
     - serious
     - New project row ``model_code_gap`` (at most 1 code) between the model's working code and
       the chain's at cap codes 0, 16 and 31. The chain's code is walked from the model's until
       both neighbours read higher, so a wrong model costs readings, not the answer. Gap 0 at tt.
     - Row ``model_code_gap`` at every corner.
   * - R4.4
     - In model_predictions.csv each row's centre was the centre at its own DAC code, but its depth
       and output were taken at the cap code's midscale centre, with nothing to say so (35.5 dB
       against 40.8 dB at its own centre, cap code 16, code 41, tt).
     - minor
     - The file now holds both, named: the centre and depth at each code's own dip, and the trim
       centre with the depth and reading there.
     - Unit test on the series RLC model.
   * - R4.5
     - The notch-off trace used the LNA with the midscale dc draw on x, while with en low the chain
       draws 0.4 uA, so every model depth read about 0.2 dB high.
     - minor
     - The LNA is read a second time with no draw, and that two-port gives the notch-off output.
     - Unit test of the off output.
   * - R4.6
     - The block runs left no log, because the chain's reader emptied ngspice.log after them, and
       their transient fallbacks were never reported.
     - minor
     - Each block writes model_BLOCK.log in the run folder, and the bench prints the fallbacks of
       each block.
     - Reading of the run folder.
   * - R4.7
     - The model accepts a DAC that is not monotonic.
     - minor
     - Not changed. Monotonicity has its own locked rows on the chain, and the pair is taken
       against current sorted by value, so a non-monotonic DAC is still modelled as it is.
     - Rows ``dac_monotonic`` and ``dac_monotonic_mismatch``.
   * - R4.8
     - The noise factors could be asked for at codes other than those of the notch's noise run.
     - minor
     - Refused.
     - Unit test.
   * - R4.9
     - A note labelled the whole tank's G_ab at three DAC codes as the pair's, and the design notes
       named every fourth DAC code while the bench read every eighth.
     - minor
     - Both reworded.
     - Reading.

Review of the drawn core and the model in use
---------------------------------------------

The design of commit a577ccf met every locked row with a trim at each corner. It was then reviewed
as a part is used: trimmed once at 27 C and 1.2 V and run over the whole range with the same codes,
started by en with its codes set, held at code 63 at the fast, hot, high-supply crossing, and
measured for noise where the notch sits lowest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Trimmed at 27 C and 1.2 V and used at the corner's own condition, the same die keeps
       17.1 dB at ss_hot, 20.2 dB at ss_cold and 12.5 dB at ff, 85 C, 1.32 V. The supply moves the
       working code by 4 to 9 codes and temperature by about one.
     - serious
     - The reference's PTAT core is cascoded and re-mixed, and the bank's drivers run from the
       cascode gate's level (design notes, "Reference and bank drivers held off vdd"). In the CI
       run on commit e477398 the worst depths rose to 21.1 dB at ss_hot, 23.7 dB at ss_cold and
       19.5 dB at ff, 85 C, 1.32 V, with tt, ff_cold and ff, 85 C, 1.08 V met. The rows stay pending after three recorded attempts,
       because the pair's need changes its temperature slope with the process.
     - Command bench ``field``, rows ``field_depth``, ``field_depth_fast_hot`` and
       ``field_depth_mismatch``; ``make move`` for the change of condition inside one run.
   * - F2
     - en rising with the codes set (tt, cap code 16 at code 41): the tail dips to 0.18 V against
       its final 0.288 V, and the bank swings 1.94 V peak to peak from 50 to 135 ns after en.
     - serious
     - The start-up kick charged the PTAT mirror about seven times over its own current, and the
       output copied it into the sinks. The reference now runs whatever en is, and en releases the
       DAC's sinks alone (design notes, "Start-up from en"). In the CI run on commit e477398, DAC
       code 63 at cap code 0 swings 4.7 to 5.5 mV across the bank, and the tail is within 1 % after
       98 to 127 ns at the four corners.
     - Deck ``enable`` at every corner, rows ``enable_swing`` and ``enable_tail``.
   * - F3
     - Code 63 at cap code 0, ff, 85 C, 1.32 V: a limit cycle of 156 mV across the bank, constant
       from 40 to 80 ns, which the 20 ns ring run read as a slow ring.
     - serious
     - The ring63 run lasts 40 ns, so a constant envelope fails it, and the crossing has a row of
       its own. With the reference held off vdd the working codes there rose to 32, 37 and 38, and
       code 63 settles in 34.6 ns (CI run on commit e477398).
     - Row ``ring63_fast_hot``.
   * - F4
     - Noise at ss_hot with the notch trimmed at 5.137 GHz (cap code 19, code 49): 4.82 dB, against
       4.30 dB at cap code 16 and midscale, which the row read.
     - minor
     - The noise bench trims the cap code nearest 5.15 GHz on its own die and takes .noise at its
       working code, so nf_avg judges the notch's worst setting in use (4.81 dB at ss_hot, cap code 19, in the CI run on commit e477398).
     - Row ``nf_avg``.

Review of the bias held off vdd
-------------------------------

The changed reference and bank drivers of commit 85318fc were reviewed before the rows were run
on them, by a reviewer with no part in the change, with operating points of the extracted chain,
the locked startup, ring63 and dac benches, and private decks of the reference.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - xcref sat 34.6 mV out of triode at ss_hot (ss, 85 C, 1.08 V), below the 50 mV that the
       reference must keep, because the 5 um diode xmir1 took 0.657 V of the supply.
     - serious
     - xmir1 and xmir2 have two fingers, which lifts mir by 95 mV at ss_hot in a deck of the
       reference alone, with the output current 0.4 % higher. The output mirror has twice the
       fingers.
     - Operating points at ss_hot (design notes, headroom table).
   * - R5.2
     - Trimmed at tt, 27 C and 1.2 V (codes 36, 42, 45), the codes at -20 C and 1.08 V are 39, 45
       and 47. The bleed moves the code by one at cap codes 16 and 31, and the DAC's unit sink
       moves 1.7 % from 1.08 to 1.32 V, about 1.2 codes.
     - serious
     - Not changed beyond R5.1. The remaining paths are listed in the design notes' budget, and a
       third attempt (a supply-dependent sink on the reference) helped ss_hot and lost ff_cold.
     - Rows ``field_depth`` and ``field_depth_fast_hot``, pending.

The same review found sound: the reference's output moves 0.9 % from 1.08 to 1.32 V at tt
(5.8 % before), the vb_cas pin carries 2 to 129 nA of static current, both loops start from zero,
after en toggles and after the VGS loop is held dead for 10 us, the tail's overshoot on en fell
from 4.4 and 7.2 times its final value to 1.36 and 2.10 times (tt, ff_cold), pulses into every
node of the reference neither ring nor overshoot, ring63 settles in 5.89 ns at ff_cold, and the
DAC keeps a span of 2.822 and a smallest step of 0.925 LSB at tt. The sink diode xdiode sits 37 mV
from triode at ss_hot, as before the change, under the replica cascode that the design notes
describe.

Review of the serial trim interface
-----------------------------------

The RTL of notch_spi and its logic, flow and serial benches were reviewed against the interface's
contract before the CI run, by a reviewer with no part in them, who planted each slip below in a
copy of the project and ran the bench that should catch it. The RTL met the contract. The logic
bench caught the planted fault of the table read with the old cap code (1,122 failures, and 1,794
after the changes below), and the serial bench refused the same slip at the pins.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - d driven by a mux of the table and the manual code instead of flops: 0 failures in the logic
       bench on the RTL and the netlist, and the serial bench saw the same pins, because neither
       simulation has delays. A cap-code write in auto mode could glitch d through other entries.
     - serious
     - The logic and flow benches trace each bit of en, c and d back through buffers, inverters
       and hold-repair delay cells to a kit flop, on the synthesized and on the routed netlist,
       and count every other pin. The slip now gives 6 failures.
     - Row ``logic_bench``, project row ``flow_pins_from_flops``, ``tests/test_logic.py``, ``tests/test_flow.py``.
   * - S2
     - sdi's input delays deleted from the SDC: all 49 sdi paths became unconstrained, check_setup
       passed and the slow setup slack rose from 1.72 to 3.74 ns.
     - serious
     - The slack script counts the setup and hold paths from sdi and cs_n and the setup paths
       from rst_n, and the flow bench fails when any of them is missing or unconstrained (49 of 49
       sdi paths with the slip, on the routed result of an earlier run). rst_n's removal paths stay
       untimed, as the SDC says.
     - Bench ``flow``, ``tests/test_flow.py``.
   * - S3
     - sdo launched on rising edges: 0 failures, because the testbench read sdo only just before
       each rising edge.
     - minor
     - The testbench also checks sdo just after each rising edge against its value just before.
       The slip now gives 3,436 failures.
     - Row ``logic_bench``.
   * - S4
     - A frame counter that does not hold at 16 re-arms after 48 edges; the longest frame in the
       bench had 24 edges.
     - minor
     - Frames of 32, 33, 47, 48, 49 and 64 edges, those of 32 or more with a second cap-code write
       after edge 16. The slip now gives 4,276 failures.
     - Row ``logic_bench``.
   * - S5
     - The serial bench read a pin at 1.2 times vdd (a bridge with the wrong high level) as a valid
       bit and passed with 31.71 dB of rejection.
     - minor
     - The pins must stay within 10 % of ground or of vdd over every measured window, and hold one
       code there.
     - ``tests/test_serial.py``, bench ``serial``.

The same review found sound: the frame decode with the last bit taken from sdi on the 16th edge,
the table page, undefined and read-only addresses, the table write that also moves d in auto mode,
the reset values, sdo on falling edges 8 to 15, the SDC's budgets (sdo setup slack 3.74 ns, cs_n
recovery 8.61 ns and removal 10.89 ns, rst_n 7.70 ns against its 10 ns bound, code pins within
0.2 ns of each other, worst hold slack 0.13 ns at the fast corner, no exception hiding a path), the
routed netlist through the logic bench with 0 failures, the serial deck's port and bit order with
c and d moving on one step 1.07 ns after the master's edge, and notch_settle_time on synthetic
traces within the 0.75 ns that its window and hop allow.

The serial bench was also run once outside CI at three crossings, with a private configuration
that includes signoff/gienotch.toml and adds the corners. At ss, -20 C, 1.08 V with fast passives
the first channel-change figure failed, because it was timed against the blocker's level before
the write, which the old notch's skirt already held down (design notes, "Channel change judged
against the level before it"). Timed against the notch-off level, that crossing gave 19.75 ns with
25.3 dB at the end of the 20 ns run, the least margin of any case, and it is on signoff/pending.
With the bench of commit c36e527 the other two crossings gave 27.07 dB of rejection and 7.75 ns of
settling at ff, -20 C, 1.32 V with slow passives, and 27.17 dB and 6.75 ns at ff, 85 C, 1.08 V.

Claims of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The README and datasheet claimed 25 dB for any 5.15 to 5.85 GHz blocker, though the notch is
       narrower than the centre step, and an RTL reset with no condition on cs_n.
     - minor
     - Both statements narrowed.
     - Nothing; documents only.
