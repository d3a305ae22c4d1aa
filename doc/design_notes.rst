Design notes
============

These notes keep what went wrong while the circuits were designed, with the cause and the fix. Figures come from schematic runs of the benches named with them unless a note says the core was extracted. The core ``vmix_core`` is drawn, and every run of ``signoff/downmixer.toml`` now simulates its extracted netlist.

Bias generator
--------------

- The mirror outputs came out 17 % high (234 uA for 200 uA). The nMOS sink sat at about 0.7 V of VDS against 0.31 V at its diode, and the L = 2 um pMOS showed channel-length modulation. The nMOS and the trim pMOS went to L = 4 um, and a 4 kohm rppd now sits between each pMOS diode and its sink. The outputs are within +8 % and -4 % over the corners (``ifamp`` bench).
- The iif output has only 0.15 V across it at slow_cold and delivers 459 uA, 8 % low. The IF gain moves by 0.3 dB, so it stays.
- A single-finger sg13_lv_pmos at w = 40 um needed a higher VSG than one at 20 um for the same current in the models. Every pMOS finger is kept at 10 um.

IF amplifier
------------

- The bias reference rang. Without a capacitor across its 30 kohm base string, the bias node overshot by 47 % after a step of ibias. A 1 pF cap_cmim across the string makes the reference a diode at high frequency and removes the overshoot.
- The high-pass corner sat at 16.5 MHz with 4 pF coupling capacitors, too close to the 20 MHz planned. The coupling capacitors are 5 pF (11 to 16 MHz over the corners).

LO path
-------

- Q1's VCE peaked at 1.52 V at tt and 1.61 V at fast_hot, above BVceo. A coil fed from VDD puts the collector's DC level at VDD, so VCE peaks at VDD plus the swing, and no swing of 0.4 V can stay under 1.4 V at 1.32 V. A 33 ohm rppd now feeds the coil, bypassed to VSS, and the balun ratio went from about 1:2 to about 1:3.5 so that the collector swings about 0.2 V (``lopath`` bench).
- The feed resistor is a compromise. With 50 ohm VCB reached -0.41 V at slow_cold, and with 37 ohm the crossing ss, bcs, -20 C, 1.08 V reached -0.41 V. The drop follows Q1's current, which is highest with a fast HBT in the cold. With 33 ohm that crossing leaves 10 mV of margin.
- The gates were 0.7 dB apart with uncoupled secondary halves. Charge from the primary through the inter-winding capacitance entered as common mode, which resonated at 59 GHz too. The halves are now coupled at 0.6, which moves the common-mode resonance to about twice 59 GHz, and the imbalance is 0.2 dB.
- The first phase figure (186.7 deg) came from zero crossings, which the gate harmonics move. Phase and imbalance now come from the fundamentals over 59 LO periods.
- The base takes about -10 dBm rather than the -15 dBm planned, because -15 dBm does not give 0.7 V at the gates. Q1 and its bias then draw 5.2 mA with the LO on, inside the 7.5 mA budget.
- The gate swing falls to 0.55 to 0.60 V at fast_hot and to 0.42 V at the crossing ff, wcs, 85 C. It follows Q1's gain at 59 GHz. No levelling was added.

Mixer drains
------------

- The first IF input filter (20 ohm of Rt into 0.4 pF of Cin) loaded each drain with about 21 ohm at 60 GHz. The RF voltage then stayed small whether the FET was on or off, so the pair hardly modulated it. With an ideal antiphase LO of 0.7 V peak the drains delivered -40.6 dBm of differential IF (into 100 ohm) from -30 dBm of RF, and the chain would have sat near -3 dB of gain against the -4 dB limit. With 100 ohm into 0.1 pF the same run gives -32.0 dBm, and without any filter -27.3 dBm (``mixpair`` bench at tt). The filter is now 100 ohm into 0.1 pF, which still rejects 59 GHz by about 12 dB and keeps its pole near 10 GHz. The noise of the larger Rt costs in the noise-figure stretch row, which gates nothing.
- Ctie between 150 and 250 fF, Crf between 0.5 and 1 pF and the pair's width between 12 and 30 um moved that figure by less than 0.5 dB. The conversion is set by the drain termination, not by these sizes. With the 100 ohm filter the gate bias moves it by 1.1 dB between 0.35 and 0.65 V (-31.6, -32.0 and -32.7 dBm at 0.35, 0.5 and 0.65 V).
- The ``lopath`` bench first loaded the drains with the old filter (20 ohm into 0.4 pF). With the 100 ohm filter the gates swing 0.705 V peak at tt instead of 0.686 V, and the buffer still draws 5.2 mA.

Trim loop
---------

- Two mixer fingers need about 1 V of gate for 600 ohm at 200 uA, not VG plus 0.2 V. A first fix raised the level shift to 0.4 V, but the ishift node then sat near 1.04 V at slow_cold and the bias_gen pMOS could not deliver its 20 uA, so the search ended at code 31. The replica now has four fingers with the planned 0.2 V shift (10 kohm at 20 uA), and its gate sits near 0.8 V at tt.
- The first trial compared a VG that was still overshooting from power-up. At slow_cold it read 451 ohm at code 16 and cleared the MSB, and the search ended at code 15 with the replica at 1.9 kohm. The benches now hold reset for 100 ns while the bias generator and VG settle, and the search ends at 0.69 us (``trim`` at all three corners: codes 14, 19 and 12).
- Without a ``timescale`` the d_cosim tick was 1 s and Icarus never advanced. The RTL now sets 1 ps.
- With in_low below in_high, adc_bridge gives X between them, and 0 to X to 1 counted as two rising clock edges, so the search ran at 3 clocks a bit. The trim bench uses one threshold at VDD/2 with 10 ps bridge delays.
- The comparator's first cut had q high when inp was above inn, the reverse of its comment. Its outputs were swapped.
- The tail edge kicked the bare 600 ohm input nodes by 90 and 45 mV, so replica and reference were kicked differently and decisions flipped. Each input now carries 4 pF of cap_cmim.
- The NOR latch loaded outp and outn according to its state, which repeated the last decision for input differences up to 18 mV at fast_hot. Equal buffer inverters now isolate the regeneration nodes, followed by a NAND latch.
- Under mismatch the first comparator made wrong decisions for differences up to 17 mV. A 32 um2 input pair and longer latch devices did not help (replica error sigma 5.9 % to 7.3 % at tt). In the failing sample x1 and x2 swung about 0.7 V below VSS while the tail rose. The comparator was replaced (see the trim path below).
- The buffer's loop gain falls to 7.9 dB at code 0 (fast_hot), which compresses the lowest steps.
- The tree was first built of transmission gates. Every tap sits at or below 0.26 V, where the pMOS halves do not conduct, so the tree is now nMOS only. That removed 62 devices, about a quarter of the chip bench's time a point.

Simulation
----------

- A breakpoint grid every 0.5 ps from the LO start cost four times the points of a 0.5 ps step, because ngspice shortens the step after every breakpoint. The grid now covers only the IF window. Before the window the step is set by the truncation error, which keeps it near 0.2 ps while the LO runs.
- The LO pulls the drains about 35 mV below VSS within a nanosecond of its start. With 5 pF coupling capacitors into about 2 kohm at the bases, that step reached the IF pair and the gain was still rising by 0.3 dB every 4 ns at 14 ns after the LO start. The coupling capacitors are 1 pF (corner near 80 MHz), and the gain settles within 0.05 dB in 8 ns.
- A ``>`` in a ``let`` line of a control block is taken by ngspice as an output redirect. The control block then stopped and ngspice ran the whole transient a second time, which doubled the run time and broke d_cosim. Control blocks use ``gt`` and ``lt``.
- d_cosim cannot be started again for a second analysis in the same run. The noise bench is therefore a command bench that runs the search in one ngspice run and the frozen-LO ``.noise`` at the code found in a second.
- Trapezoidal integration reached the same IF power as gear within 0.02 dB at tt with 28 % fewer points, so the chip and ifbw benches use it.
- The first whole-chip run at tt took 16.5 CPU minutes and about 120 k points for a shorter RF part, because the 32:1 tree of transmission gates alone cost about two thirds of each point and the search ran at a 20 ps step. With the nMOS tree, a 100 ps step during the search, trapezoidal steps and an LO that runs 9 ns (8 ns to settle and a 1 ns IF window), the chip bench at tt takes 61,588 points and 3 min 20 s of CPU (``signoff sim signoff/downmixer.toml chip --corner tt --samples 0``, schematic).
- The whole ``signoff run`` (chip at three corners and eight mismatch samples at tt, ifbw, trim with ten samples at each corner, dacloop and noise at three corners) took 13 min 21 s of wall time and 89 CPU minutes on 8 cores, run by the CI script from a clean clone with an empty HOME.
- The trim bench, 30 runs of about 3 minutes, was over half of CI's simulation time, because its transient held every step to 20 ps. With steps of at most 100 ps a tt sample and a fast_hot sample that ends at code 0 gave the same answers, codes and replica errors, with the comparator's input differences at each strobe within 0.1 uV and its internal extremes within 0.3 mV, in 46 s instead of 176 s (the decks of CI's run, run again by hand).

Trim path
---------

- From power-up the first strobe compared a replica that was still off. At slow_cold the first two answers were taken on +1010 and +454 mV and the search ended at code 24. The comparator's input difference settled within 0.5 mV only at 778 ns, because pgatea carried about 4000 um2 of L = 4 um gate on a 50 uA diode and VG overshot by 38 mV meanwhile. The trim mirrors now use 5u/2u fingers, and reset is released at 300 ns. The slowest node settles at 255 ns at slow_cold (``powerup``), and the first strobe comes at 391 ns.
- The comparator is now an always-on pMOS preamplifier (24 um2 a side, 19 kohm rppd loads) ahead of a small StrongARM (4 um2 a side). In its first run the tail edge kicked the preamplifier outputs by 130 mV and the sensor nodes by 23 mV during the decision, and x1 and x2 fell to -0.44 V. 0.2 pF on each preamplifier output cut the sensor kick to 3 mV. Narrower reset switches made the undershoot worse (-0.63 V), which showed its cause: the pair drew its channel charge from x1 and x2 when the tail and the reset let go together. The reset switches are now driven by clkb delayed through two inverters, so they let go about 0.2 ns after the tail turns on, and x1 and x2 stay above -0.11 V.
- A larger StrongARM pair (16 um2 a side, 23 kohm loads) gave one fast_hot sample at -20.7 % and three samples with wrong answers, so it was withdrawn.
- A VBE fraction for the drops would have widened the trim span, because the replica's required gate is nearly flat in temperature while VBE falls 1.3 mV/K. The drops come instead from ``bias_ref``, whose two branches each carry dVBE/R0 plus VBE/R1. Its first R1/R0 of 7.2 made the drops rise 0.05 %/K, and ss, bcs, -20 C then needed code 31. R1/R0 is 4.8.
- The first amplifier of ``bias_ref`` (20u/1u pair) left the pass gate only 75 mV above its tail at slow_cold. The pair is 4u/4u, which leaves 185 mV.
- The first start-up of ``bias_ref`` let go when nodea reached an nMOS threshold, where both branches still sit on R1 alone and the amplifier sees almost no difference. In a scratch copy with a 1 mV or 3 mV source added at the amplifier's input and IREF ramped over 200 us, the reference stayed at 10.5 uA of level-shift current instead of 22 uA (ss, bcs, -20 C). The start-up now compares two thirds of a copy of the branch current with a 5 uA pull-up, so it holds on until the branches carry three quarters of nominal. The same scratch test then started at ss, bcs, -20 C, tt, fast_hot and ff, -20 C, 1.32 V with either sign of 3 mV (20.3 to 23.7 uA), and ``startup`` holds the slow ramp as a row of our own.
- The loop benches took the phase margin as 180 deg plus the phase at unity, so a loop that leads at unity read as a margin near 296 deg. A Miller capacitor tied to the mirror's diode side is such a loop, and it passed. The phase is now wrapped into -180 to 180 deg first, which reads 5 to 21 deg for that slip, and the slip is kept as a planted fault.
- The comparator's offset, from a slow ramp under continuous strobes (``signoff sim crossings/trim.toml cmpoffset --samples 10``, extracted core), is -0.25 to 3.49 mV at tt (sigma 1.02 mV) and -1.13 to 2.23 mV at slow_cold (sigma 0.97 mV). At fast_hot 4 of 10 samples never flipped within the ramp, so their offset lies beyond it, which agrees with the wrong answers seen there. The 3 sigma budget of 3 mV is not met, and the ramp must widen before fast_hot can be measured.
- A bench copy of the replica (for VOV-VDS without a probe inside the core) driven from an ideal source stopped a 5 ps-step run with "timestep too small". A 10 ohm series resistor cured it.
- In CI's trim run of the first drawn comparator (extracted core) 9 of 10 fast_hot samples answered "below" with the replica 0.9 to 8.5 mV above the reference, and none answered the other way. The offset was in the drawing, and its cause and cure are in the comparator's second pass below.
- The DAC's string current was a mirror of dac_amp's pbias, whose channel-length modulation made it depend on supply and process. The replica gate at code 0 spanned 0.674 V (ss, 85 C, 1.08 V) to 0.753 V (ff, -20 C, 1.32 V). The string is now fed from ``bias_ref`` (see the range below).

LO path and IF amplifier, second pass
-------------------------------------

- The wire loads (about 6 fF a gate) dropped the gate swing from 0.705 to 0.375 V at tt. Retuning the secondary alone raised Q1's peak VCE to 1.378 V at fast_hot, because the voltage ratio fell with it. The primary was scaled with the secondary (131 pH a half and 17 pH).
- On the extracted core the gate swing fell again, to about 0.28 V. Each gate carries 7.6 fF to VSS and 2.1 fF to its drain, and the extracted transistors are simulated finger by finger. Shorter gate feeds and no guard ring gained only 0.03 V. The balun was retuned to the extracted gates from a sweep of the secondary in ``lopath``: 37 pH a section (111 pH a half) with a 14.3 pH primary gives 0.66 and 0.68 V at tt, 0.61 and 0.62 V at fast_hot with Q1's VCE at 1.352 V, and 0.68 and 0.69 V at slow_cold with VCB at -0.30 V.
- The LO swing is larger than VG, so the gates' troughs sit 77 and 82 mV below VSS at tt, 11 and 12 mV at slow_cold and 109 and 118 mV at fast_hot (``chip``, extracted core). The gate nodes carry only the balun's secondary and the FET gates, so no junction conducts there.
- The LO reached the IF port at -25.4 dBm, above the IF. A series trap tuned to 59 GHz across the IF collectors (cap_cmim and a Q 10 coil) brings it to about -43 dBm. A plain capacitor would have cut the IF bandwidth too far. The trap's centre had no DC path at first, the operating point fell back to a transient one, and the noise search ended at code 24. A 10 kohm rppd from the centre to VSS cured it.
- The wire loads cut the IF bandwidth to 2.85 GHz at slow_cold. Cin went from 0.1 pF to 80 fF and the coupling capacitors from 1 pF to 0.5 pF, which gave 3.09 GHz on the schematic core. The smaller coupling capacitors also let the IF pair's bias recover from the LO start sooner: with 1 pF the IF power was still 0.10 dB below its settled value in the window.
- The noise bench failed at fast_hot because ngspice wrote a note on standard error into the middle of an echoed line. The script now keeps the two streams apart.

LO traps, third pass
--------------------

The collector trap notches where its own coil and cap_cmim put it, and cap_cmim's ±10 % corners move the notch from about 60 GHz to 63.2 GHz (bcs) and 57.2 GHz (wcs). The LO then reached the IF port at -42.4, -43.8 and -36.6 dBm at tt, slow_cold and fast_hot (``make record-chip``, extracted core), against the -45 dBm of our row ``lo_at_if_port``. Recentring or widening that trap cannot reach it.

We now trap the LO ahead of the IF pair as well. Cin returns to VSS through a 94.5 pH coil with Q 10 (3.5 ohm), so that it is a series trap at 58.3 GHz. At the IF it is still 80 fF (the coil adds 0.3 % at 3 GHz), and each drain still sees about 100 ohm at 60 GHz, now nearly resistive. The collector trap keeps its capacitors, and its coils went from 72.5 to 75.2 pH (2.79 ohm) so that it notches at 58.8 GHz, midway between its capacitor corners.

- A collector trap of lower impedance at the same Q was weighed first. Halving its impedance gains only about 6 dB at every corner, and the margin at fast_hot needs about a quarter (near 18 pH and 390 fF a side). By hand that capacitance puts a collector pole near 13 GHz and takes about 0.1 GHz from the IF bandwidth at slow_cold, where the 3 GHz stretch row had 0.02 GHz to spare. It was not built.
- Both centres come from an AC run of the IF amplifier fed from 50 ohm and 20 fF a side (a scratch deck, schematic) at the three corners and the typical crossings with bcs and wcs passives, whose change in 59 GHz gain we added to the chip figures. With the input trap at 58.8 GHz and the collector trap as it was, that estimate left about 3 dB of margin at the bcs corners and 10 dB at the wcs corners. Moving the input trap to 58.3 GHz and the collector trap to 58.8 GHz evens them out at about 5 dB.
- The first chip run at slow_cold stopped at 7.96 ns after the LO start with "timestep too small" on ``vdd#branch``, 1 ns into the 0.5 ps grid. The same deck with each input trap's resistor and coil swapped (resistor first, coil to VSS), which is the same circuit, ran through, so the stop is numerical. The trap is now drawn in that order, and every figure below is from it.

The chip runs below are ``signoff sim signoff/downmixer.toml chip --corner CORNER --samples 0`` and ``signoff sim crossings/crossings.toml chip --corner CORNER --samples 0``, and the bandwidth is ``ifbw`` at each corner, all with the core extracted. The figures before the change are from ``make record-chip`` and ``make record-if-response`` (extracted core). The crossings were not run before the change, and ``ifbw`` was not run at them.

.. list-table:: Before / after the input trap
   :header-rows: 1

   * - Corner
     - LO at the IF port, dBm
     - Conversion gain, dB
     - IF -3 dB bandwidth, GHz
     - Supply power, mW
     - IF pair's least VCE after, V
   * - tt
     - -42.4 / -56.9
     - 1.35 / 1.63
     - 3.27 / 3.27
     - 19.42 / 19.42
     - 0.713
   * - slow_cold
     - -43.8 / -52.2
     - 1.58 / 1.86
     - 3.02 / 3.02
     - 16.04 / 16.04
     - 0.608
   * - fast_hot
     - -36.6 / -51.6
     - 0.53 / 0.81
     - 3.50 / 3.50
     - 22.46 / 22.44
     - 0.839
   * - tt, bcs
     - -49.95
     - 1.80
     - not run
     - 20.43
     - 0.745
   * - tt, wcs
     - -53.2
     - 1.24
     - not run
     - 18.44
     - 0.685

- The gain rose by 0.28 dB at every corner, and every IF tone of ``ifbw`` rose by the same amount, so the bandwidth moved by less than 0.01 GHz. The amplifier alone is unchanged at 1 GHz in the AC run, so the rise comes from the drains' termination at the RF and image frequencies or from the LO that no longer reaches the pair. We did not separate the two.
- The IF pair's least VCE with the LO on is 0.61 V at slow_cold, and the IF outputs stay between 0.734 and 0.770 V at tt in the window.
- ``make crossings`` now runs the chip bench at tt with bcs and wcs passives too, and ``crossings/crossings.toml`` holds ``lo_at_if_port`` there.

The IF amplifier's own bench (``signoff sim signoff/downmixer.toml ifamp``, drains stood in for by 50 ohm a side, schematic) shows the input trap's price. The bias, current, compression and least VCE did not move.

.. list-table:: ``ifamp`` before / after the input trap
   :header-rows: 1

   * - Corner
     - Gain at 1 GHz, dB
     - Bandwidth, GHz
     - 59 GHz rejection, dB
   * - tt
     - 5.58 / 5.58
     - 6.47 / 6.41
     - 37.7 / 51.6
   * - slow_cold
     - 5.35 / 5.34
     - 5.71 / 5.66
     - 37.7 / 46.5
   * - fast_hot
     - 5.54 / 5.54
     - 7.50 / 7.42
     - 32.8 / 48.1

The bandwidth falls by about 1 % because the coil raises Cin's effective value near this bench's bandwidth (by 1 % at 6 GHz). The crossings table below was not run again, and neither was the model bench. The model fits its drain pole and amplifier from runs of the same ``if_amp``, so it needs no change for the trap, but it has no LO-to-IF term, and the LO at the IF port stays a figure of the transistor benches.

Layout
------

- The pads of the comparator's pMOS row were built with y1 above y2, so the Metal2 and Metal3 landings missed their vias and LVS found open pins. Every pad is normalised now.
- The rf strap overlapped Crf's top plate by only 0.04 um, outside the MIM, and Magic kept the two apart. It overlaps by 2 um.
- Via arrays of two stacks that overlapped (the source buses and the VSS rail) merged into shapes that broke V1.a, V1.b and M2.c1. Stacks that meet the rail start at its edge.
- The base landing ran 0.235 um from Q1's emitter bar (M2.e). It is 0.255 um away.
- Wells and nMOS more than 20 um from a tie broke LU.a and LU.b. Taps were added inside the comparator's rows.
- The comparator's channel first ran its tracks in netlist order, so the replica input ran beside clkr and pa beside ptail while pb was not. On the extracted core the comparator then answered "below" with the replica 11 mV above the reference, and the tt search ended at code 10 with +12.7 % (``trim`` at tt, nominal). The tracks now run in mirror order about the shared tail nets, each input beside its own preamplifier output, and the same run ends at code 13 with every decision the schematic makes.

Crossings
---------

The shortest bench of each block was run once at the crossings of the specification's ranges by ``make crossings`` (``crossings/crossings.toml``, outside CI), end to end on the final design, with the core extracted and no mismatch. Every row of that configuration is met at every crossing, and the trim's nominal search lands within codes 4 to 25.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gate swing p / n, V
     - Q1 peak VCE / least VCB, V
     - DAC phase margin, deg
     - IF amplifier gain, dB / bandwidth, GHz / least VCE, V
     - Trim code
     - Replica error, %
     - Replica current, uA / reference ratio
   * - ss, bcs, -20 C, 1.08 V
     - 0.833 / 0.858
     - 1.133 / -0.355
     - 70.1
     - 6.31 / 7.43 / 0.54
     - 25
     - -0.1
     - 198.9 / 19.42
   * - ff, wcs, 85 C, 1.08 V
     - 0.471 / 0.477
     - 1.076 / -0.081
     - 73.8
     - 4.30 / 5.69 / 0.49
     - 4
     - +1.8
     - 200.2 / 19.46
   * - ff, -20 C, 1.32 V
     - 0.709 / 0.723
     - 1.335 / -0.071
     - 73.4
     - 6.32 / 6.44 / 0.69
     - 7
     - +2.7
     - 200.8 / 19.54
   * - ss, wcs, 85 C, 1.08 V
     - 0.532 / 0.544
     - 1.101 / -0.114
     - 73.0
     - 4.16 / 5.73 / 0.51
     - 24
     - -1.9
     - 199.1 / 19.38
   * - ff, bcs, -20 C, 1.08 V
     - 0.791 / 0.811
     - 1.121 / -0.333
     - 71.2
     - 6.47 / 7.39 / 0.52
     - 8
     - -0.5
     - 199.9 / 19.56
   * - tt, bcs, 27 C, 1.2 V
     - 0.730 / 0.749
     - 1.247 / -0.131
     - 70.8
     - 6.02 / 7.45 / 0.63
     - 16
     - -2.4
     - 200.1 / 19.46
   * - tt, wcs, 27 C, 1.2 V
     - 0.590 / 0.602
     - 1.212 / -0.087
     - 73.7
     - 5.09 / 5.73 / 0.59
     - 14
     - +0.6
     - 199.9 / 19.48

- Every search took its five decisions in the direction of its input, and none set RANGE_ERR. The codes span 4 (ff, wcs, 85 C, 1.08 V) to 25 (ss, bcs, -20 C, 1.08 V), where the first pass of this table had code 0 with RANGE_ERR and code 25 at the two ends.
- At ss, bcs, -20 C, 1.08 V the first strobe (code 16) sees the replica 245 mV above the reference. The preamplifier is then driven hard to one side, and the StrongARM's strobe kicks its low output to -78 mV for a moment. The answer is right, and the later strobes see small differences.
- The mixer pair alone (``mixpair``, gates driven from an ideal antiphase source) gives -34.4 to -33.6 dBm of IF through its drain filter from -30 dBm of RF at every crossing.
- The whole chip at ff, wcs, 85 C, 1.08 V, where the gate swing is lowest, converts with -0.54 dB of gain at code 4, with gate swings of 0.50 and 0.51 V, the replica 1.8 % from 600 ohm, the LO at the IF port at -47.2 dBm and an IF settling figure of +0.020 dB, at the edge of its row (run by ``make crossings``, extracted core, 53,210 points).
- In the first run of ``make crossings`` on this design lopath and mixpair stopped on their instance of vmix_wires (see the top-level wiring below), and the target failed. The table above is from the second, whole run.

DAC transfer and power-up
-------------------------

The DAC transfer was run with every code forced at each corner and crossing (``signoff sim signoff/downmixer.toml dactransfer`` and ``signoff sim crossings/trim.toml dactransfer``, schematic, before the start-up of ``bias_ref`` was changed; the DAC itself is not in the drawn core). It is monotonic everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, mV
     - Smallest step, mV
     - Replica gate at code 0 and 31, V
     - Needed code
   * - tt
     - 7.17
     - 7.02
     - 0.720 / 0.936
     - 12.6
   * - slow_cold
     - 7.00
     - 6.31
     - 0.726 / 0.922
     - 19.6
   * - fast_hot
     - 7.37
     - 6.41
     - 0.713 / 0.932
     - 7.4
   * - ss, bcs, -20 C, 1.08 V
     - 7.09
     - 6.43
     - 0.707 / 0.908
     - 26.0
   * - ff, wcs, 85 C, 1.08 V
     - 6.80
     - 6.23
     - 0.713 / 0.903
     - 2.2
   * - ff, -20 C, 1.32 V
     - 7.65
     - 7.60
     - 0.753 / 0.986
     - 1.5
   * - ss, 85 C, 1.08 V
     - 6.49
     - 5.77
     - 0.674 / 0.861
     - 30.3

Steps are of VG, and the replica gate moves by the same step. The needed code is where the replica meets the reference without mismatch.

From power-up (IREF ramped from zero in 10 ns, reset held at code 16), the last node to settle within its band is the comparator's input difference at 168 ns at tt and 265 ns at slow_cold, and VG settles at 163 and 236 ns (``signoff sim signoff/downmixer.toml powerup``, schematic). Reset is released at 300 ns (``t_release`` in ``benches/controller.inc``).

- The chip bench at tt takes 48,020 points with the core extracted, against 61,588 on the first schematic. The whole CI script (pytest, then ``signoff run`` on both configurations with the two planted faults) took 19 min 6 s of wall time on 8 cores from a clean clone, and 23 min 40 s in an earlier run with other simulations on the machine.
- The IF bandwidth at slow_cold is 2.81 GHz with the core extracted (``ifbw``, CI run), below the 2.88 GHz of the first schematic and the 3.09 GHz that the smaller Cin gave on the schematic core with estimated wire loads. The extracted drains carry about 16 fF each. The specification's 2 GHz is met and the 3 GHz stretch row is not.

Verilog-A model
---------------

The model bench (``signoff sim signoff/downmixer.toml model``, extracted core) fits ``model/vmix.va`` at each corner from block runs and compares it with the transistors in the same run.

- The first drain-impedance probe was one AC source across both drains. In a frozen LO phase one FET is on and the other off, so the pair in series read as the off drain. Each drain is now probed alone (``benches/model_zsource.sp``).
- A Rapp fit through points compressed by more than 3 dB could not follow a known tanh curve and moved its 1 dB point by 0.23 dB. The fit keeps the points within 3 dB of the small-signal gain, and a pytest case checks it against tanh.
- The product of RF and LO holds the sum at 119 GHz as well as the IF. With no pole ahead of the compression the sum term reached the Rapp stages. The drain pole now sits between the product and the compression, as the mixer's own drain network does.
- The model's RF sweep first stepped at 0.5 ps and read a lower gain than its own fit. The sweep now steps at 0.1 ps. The whole-chain bench still steps at 0.5 ps.
- The first IF roll-off was two poles fitted to the chain's response above 1 GHz, and the model's gain over the IF band fell 3 dB only near 4.8 GHz against 3.11 GHz from ``ifbw`` at tt. The mixer's own response is now measured at the amplifier's pins from weak RF tones across the IF band (``benches/model_tones.sp``) and the amplifier's from its pins, each fitted with one pole. At tt the chain's tones fall 3 dB at 3.07 GHz and the model at 3.13 GHz (``signoff sim signoff/downmixer.toml model --corner tt``).
- In the tones run the chain's response at 1 GHz differs by 0.4 dB between its window and the window just before it at every corner, while the mixer's own response at the amplifier's pins differs by less than 0.02 dB. The chain is still recovering from the LO start (the open settling item), so the roll-off is fitted to the mixer's and the amplifier's own responses, not to the chain's. The drains dip to -0.11 V against VSS in that run.
- In the chain bench the gates reach 1.29 V peak at tt and 1.34 V at slow_cold (VG plus the LO swing) at the highest RF levels of the sweep.
- The first CI run with the model bench took 31 min 5 s of wall time, over its 30 minutes. The bench took 280 s a corner, of which the chain run took 156 s, and the planted fault of the model ran it at three corners two at a time (567 s). The chain run now goes on beside the tones, impedance and IF amplifier runs, each ngspice run on one thread, and the chain steps through -30, -10, -6, -3, 0 and 2 dBm without the -40 and -20 dBm levels. A corner takes 195 s (``signoff sim signoff/downmixer.toml model --corner tt``). The drain impedance is now taken at the tones run's gate swing (0.6435 V against 0.6487 V in the chain at tt), and the model's gain at tt moved by 0.004 dB.
- No slip of the IF amplifier that we tried moved the chain's 1 dB point below -8 dBm. The closest, collector loads of half width, gave -7.96 dBm at slow_cold. The planted fault of the model is the IF pair's base-bias resistors drawn ten times too long. The pair then runs at about a third of its current and its bases recover from the LO start ten times more slowly, so in the IF window the chain sits below the gain that the amplifier shows when it is run alone, from which the model is fitted, and ``model_agreement`` fails by 1.4 to 2.0 dB.

- Since the base-bias resistors went from 3 to 2 kohm, the planted fault of the model moves ``model_agreement`` by less: +1.10, +1.24 and +0.93 dB at tt, slow_cold and fast_hot in CI's run, against +1.38 to +1.96 dB before. It is still caught at two of the three corners, and the design was not changed to widen that margin.

Controller and its flow
-----------------------

- A search that ended at code 0 had never strobed code 0, so a part whose right code is 0 set RANGE_ERR like a part below the range. The controller now strobes code 0 once more after the usual wait, and sets RANGE_ERR only if that answer also reads below. At the top the search strobes code 31 in its last step, so RANGE_ERR is set when it ends there.
- Icarus 13 returned 1 for ``$isunknown`` of a concatenation whose bits were all known. The controller benches test each output with a reduction XOR, which is X for any X or Z bit.
- The trim bench's transient first stopped before the extra strobe. It now runs to 0.8 us after the release of reset.
- At the crossing ff, wcs, 85 C, 1.08 V, VG settles towards code 0 with a time constant of about 30 ns, where the DAC buffer's loop gain is lowest. The extra strobe read the replica 7.47 mV below the reference there, so RANGE_ERR is set and DONE comes at 1.011 us (``make crossings``).
- The flow's ``make lvs`` exits 0 but only writes "LVS not supported on this platform". It is not run as LVS, and ``signoff`` runs its own checks.

Trim target and its currents
----------------------------

The reference rppd used to carry a twin of the replica's 200 uA, so the search landed where the replica equalled an rppd, and the rppd corner (-11 % to +6 %) was the largest term of the error. The reference now carries 19.5 branch currents of ``bias_ref`` (XMPREF, 39 fingers on the pass gate against a branch's two). Its drop is a ratio of matched rppds times a VBE-based voltage, about 118 mV at tt, and the target is that drop over the replica's 200 uA from IREF. Figures below come from the ``trim`` bench with the core extracted unless they say otherwise.

- The replica still ran 4 % low at slow_cold and 7 % high at fast_hot with its pMOS mirror cascoded. The nMOS sink XMNA sat at the 4 kohm drop below pgatea, and the L = 4 um nMOS has about 32 %/V of output conductance. A low-voltage cascode on the IREF input left that cascode in triode at ff and 85 C. XMNA alone is now cascoded, with the cascode's gate on a stack of one XMN0 finger under one cascode finger, so it works at the input diode's own VDS.
- A pMOS diode in series with the reference mirror's drain held it within 25 mV of VBE at the corners, but it fell 0.3 mV/K against VBE's 1.2 mV/K, and the ratio moved 0.55 % over temperature. A wide nMOS diode (-0.55 mV/K) and a 0.3 V rppd drop halved that drift.
- The start-up pull-down XSU leaked 180 nA into the pass gate at fast_hot and lifted the branch current by 1.6 %. It is a stack of two devices now.
- The 39 reference fingers tripled the gate on the pass gate, the loop's unity gain fell to 2 MHz, and from power-up the comparator's inputs settled at 610 ns at slow_cold. Every device of the amplifier is now three fingers at 37.5 uA. Tripling the tail alone gave -8 mV of systematic offset at tt and lost the loop at slow_cold.
- The ``startup`` bench stopped with "timestep too small" at slow_cold. Through the slow IREF ramp the reference stays at about 42 % of its current until IREF is near half, then leaves that state within about 1 us, as the old amplifier did at about 100 us. The bench steps at 20 ns at most.
- The replica and reference currents are within 1 % of 200 uA and of 19.5 branch currents at tt, slow_cold, fast_hot and the seven crossings of ``crossings/trim.toml`` (nominal runs, extracted core): replica 198.7 to 201.3 uA, ratio 19.43 to 19.63.
- IREF sets the target. At tt, IREF 5 % low gave the replica 190.05 uA, code 14 and +3.18 %, and 5 % high gave 209.89 uA, code 16 and -3.78 %, against 199.97 uA, code 15 and -0.37 % at nominal (``make record-trim-iref``, ``doc/records/trim_iref.csv``, extracted core, no mismatch). The replica error moves by about -0.7 % for every +1 % of IREF, because the code steps by whole codes, so IREF must come from a precise resistor off chip.

Comparator, second pass
-----------------------

The drawn comparator had a systematic offset that the schematic did not (``signoff sim crossings/trim.toml cmpoffset --samples 0``): +1.43 mV at tt and +4.92 mV at fast_hot with the core extracted, -0.01 and -0.002 mV on the schematic. We printed the capacitance of each pair of twin nets to the clocks and to VSS from the extracted netlist (``python3 scripts/pair_caps.py build/extracted/vmix_core.spice``, after ``signoff extract signoff/vmix_core.toml vmix_core``) before changing anything. A netlist check gave the scale: 0.1 fF more on one regeneration node moves the input offset by about 1 mV. Cells of the table that are zero in both drawings are left out. inp and inn are the core's irep and iref.

.. list-table:: Capacitance of twin nets, fF, first net / second net / difference
   :header-rows: 1

   * - Pair
     - To
     - First drawing
     - Mirrored drawing
   * - x1 / x2
     - clkb
     - 0.106 / 0.056 / +0.051
     - 0.077 / 0.077 / 0
   * - x1 / x2
     - tail
     - 1.054 / 0.887 / +0.168
     - 1.645 / 1.645 / 0
   * - x1 / x2
     - VSS
     - 1.668 / 1.846 / -0.178
     - 1.054 / 1.053 / +0.001
   * - outp / outn
     - clkb
     - 0.071 / 0.075 / -0.004
     - 0.190 / 0.182 / +0.009
   * - outp / outn
     - clkr
     - 0.388 / 0.392 / -0.004
     - 0.648 / 0.648 / 0
   * - outp / outn
     - tail
     - 0.000 / 0.512 / -0.512
     - 0.259 / 0.257 / +0.002
   * - outp / outn
     - VSS
     - 3.423 / 4.130 / -0.707
     - 3.056 / 3.061 / -0.005
   * - pa / pb
     - tail
     - 0.906 / 0.358 / +0.547
     - 0.790 / 0.789 / +0.001
   * - pa / pb
     - VSS
     - 7.585 / 6.801 / +0.784
     - 5.748 / 5.680 / +0.069
   * - inp / inn
     - tail
     - 0.000 / 0.146 / -0.146
     - 0.182 / 0.182 / 0
   * - inp / inn
     - VSS
     - 18.535 / 3.572 / +14.962
     - 4.785 / 3.703 / +1.081
   * - outpb / outnb
     - tail
     - 0.002 / 0.180 / -0.179
     - 0 / 0 / 0
   * - outpb / outnb
     - VSS
     - 1.848 / 2.054 / -0.206
     - 1.322 / 1.322 / 0
   * - qi / qbi
     - clkb
     - 0 / 0 / 0
     - 0.265 / 0.251 / +0.013
   * - qi / qbi
     - VSS
     - 2.430 / 2.265 / +0.166
     - 2.050 / 2.114 / -0.063

- The channel ran its 25 tracks in one order across the whole comparator, and an nMOS pin's Metal2 riser crosses every track below its own, so twin nets crossed different tracks. outn carried 0.51 fF more to the tail and 0.71 fF more to VSS than outp. The comparator is now drawn as one half and its mirror image about an axis. Shared clock and bias nets cross the axis on Metal3, and twins with pins in both halves swap tracks at the axis.
- At the crossover, the twin that jogs on Metal2 sits nearer the substrate, and outn had 0.085 fF more to VSS than outp (about +0.18 mV at fast_hot). A 1.1 um Metal2 stub under outp's own track balances it. Stubs on every crossing pair coupled to outp from one side only and gave -0.30 mV, so only the outp and outn pair keeps one. Magic's figures move by 0.01 to 0.04 fF when unrelated shapes change, which bounds how fine this balance can be.
- The inp and inn difference that is left comes from the sensor feeds outside the comparator and sits on 600 ohm nodes. The pa and pb difference sits on 200 fF nodes. 0.1 fF added to qbi moved nothing.
- With the preamplifier's wells on its tail, its pair kept only 60 mV across it at fast_hot and fell into triode, with a gain of 1.8 to 2.6. The pair is 48u/0.5u (still 24 um2 a side) with its wells on VDD, and its gain is 6.3 at tt, 7.5 at slow_cold and 5.1 at fast_hot (``cmpoffset``, extracted).
- The 4u/0.13u tail switch gave the StrongARM pair about 0.6 V of overdrive at fast_hot, and the StrongARM's own offset had a sigma of 12.6 mV there (schematic, 10 samples), which the preamplifier did not hide: 3 of 10 extracted samples lay beyond 3 mV. A current-limiting 1u/1u switch cut it to 4.0 mV sigma on the schematic.
- With 1u/1u the answer came 11.3 ns after the strobe at slow_cold, past the 9.9 ns high time of the offset bench's clock. The switch is 1u/0.5u, and the answer comes 10.1 ns after the edge at the threshold itself at slow_cold (6.2 ns at tt, 5.8 ns at fast_hot). The controller holds its strobe high for a whole 20 ns clock, so the search has twice that time.
- outn and outp on adjacent tracks coupled by 8.7 fF. VDD now runs between them, and they couple by 3.9 fF.
- Load resistors four times larger did not change the fast_hot sigma (0.78 against 0.79 mV), so the loads are not the main mismatch term.
- The offset bench now finds the flip with a coarse ramp of 1 mV steps over about 30 mV and then a fine ramp of about 0.07 mV steps around it, and a run in which the answer starts low or never falls stops with an error. Its offsets are -0.065, -0.071 and -0.181 mV at tt, slow_cold and fast_hot extracted, against -0.0003, -0.0002 and -0.0013 mV on the schematic, and -1.57 to +1.25, -1.48 to +1.00 and -1.93 to +1.70 mV in 10 extracted samples (``signoff sim crossings/trim.toml cmpoffset``). The kick on the sensor nodes over one strobe is 7.4, 4.5 and 10.8 mV peak to peak against 13.9 mV for the first comparator at tt.
- ``make layout`` reported success when the drawing script stopped on an error, because ``klayout -zz -r`` exits 0 then and the old GDS stayed in place. The target now removes the GDS first and fails when none is written.

IF settling after the LO start
------------------------------

The chip bench read the IF 0.058 dB higher in its window than in the nanosecond before it. A record run (``make record-settling``) now drives the whole mixer at a forced code from its operating point, starts LO and RF 5 ns later, caps every step at 0.5 ps and prints, for each nanosecond of the 60 ns that follow, the IF power, VG, the drains' average, the IF pair's bases, its bias node and reference base, and Q1's average current (through the collector coil). One run at tt takes 131 k points and 9 minutes of CPU.

- Most of the 0.058 dB was the step grid. The chip bench's 0.5 ps breakpoints covered only its window, and the nanosecond before it ran on coarser steps chosen by the truncation error. On one step limit the IF at tt rose 0.010 dB from 7 to 8 ns after the LO start, 0.014 dB at slow_cold and 0.008 dB at fast_hot, and stood 0.016, 0.022 and 0.020 dB below its final value.
- The slow node is the IF pair's bases. The LO pulls the drains about 39 mV below VSS, the coupling capacitors carry the step to the bases, and the bases recover through their bias resistors with about 2.2 ns. The bias node and the reference base settle within 2 ns, and the VG filter and the IF bias reference, which we had suspected, move the IF by less than 0.003 dB. Q1's average current rises from 4.40 to 4.73 mA with about 5 ns, and its share is small.
- The base-bias resistors went from 3 to 2 kohm (the reference string with them, so that the base-current error still cancels). At tt the IF then rises 0.004 dB in the window's last nanosecond and stands 0.007 dB below its final value, and the gain falls by 0.23 dB from the shunt (record runs at code 13).
- The chip bench's grid now starts 1 ns before the window, so its settling figure compares two windows on the same grid. It became a row of our own (``if_settling``, within 0.02 dB at every corner). The window stays 8 ns after the LO start.

- The forced-code runs of the gain curve (``make record-gain-code``, extracted core) read -0.12 to +0.11 dB between the window and the nanosecond before it, smoothly in code, from -0.10 at code 0 to +0.05 at code 31 at tt. The settling run with its 0.5 ps cap at the two extremes (slow_cold at code 0, fast_hot at code 31) gives +0.004 and +0.005 dB across the same two windows, with the IF 0.013 and 0.026 dB below its final value. The large figures are numerical: those runs step at up to 100 ps until the grid starts 1 ns before the window, and the IF of the first grid nanosecond still carries the coarse steps' error. The window's own gain agrees with the capped runs within 0.013 dB. The chip bench's ``if_settling`` row has the same weakness: it reads -0.010 to +0.003 dB at the three corners and +0.020 dB at ff, wcs, 85 C, 1.08 V, but the capped settling run, not that row, is the measure of the circuit.

DAC string and trim range
-------------------------

The string used to be fed by a pMOS copy of dac_amp's pbias, itself an nMOS and then a pMOS copy of the 50 uA from ``bias_ref``. Three mirrors with unmatched VDS made the string current follow supply and process, and a quarter of the fast_hot parts ended at code 0. The string is now fed from the pass gate by its own 25 uA mirror (XPSTR), whose drain a cascode holds near the branches' VBE. The cascode's gate comes from an nMOS follower off nodea. Over the corners the string keeps 2.50 branch currents within -0.09 % and +0.22 % (``dactransfer``, extracted core). The buffer's own bias still comes from XPDAC, now 25 uA, doubled inside dac_amp.

- A cascode drawn as one wide finger set the feed mirror's drain 0.2 V above the branches and pushed the mirror into triode at slow_cold, where the ratio fell to 2.17. Fingers of 5 um and a resized follower cured it.
- At a buffer gain of 3.5 the taps sat near 0.115 V, the buffer's input pair ran short of headroom, and its offset moved VG by 1.4 to 8.4 mV between corners. The gain is 2.5 (15 k over 10 k), and the taps run 0.16 to 0.25 V. At code 31 and slow_cold the input pair keeps 0.28 V of VSD against 0.11 V needed.
- The string feed first added 50 um2 of gate to the pass gate, and the comparator's inputs then settled at 306 ns at slow_cold, after the reset release of that time. Halving XPDAC restored the load.
- The kit's rppd model gives the contact heads neither the sheet corner nor its temperature coefficient, so narrow segments would carry a head share that follows neither. The segments are 10 um wide, where the heads are about 6 % of a step.
- The drop reference's diodes were one and eight npn13G2 instances. In 10 samples the drop had a sigma of 2.4 to 3.3 % (``trim``, extracted core), because the kit gives every instance its own 10 % area factor whatever its Nx. A DC run with the mismatch of QA and QB switched off cut the branch current's sigma from 3.5 % to 1.3 %. With eight and sixty-four instances the drop's sigma is 1.2 to 1.4 %.
- The larger diodes have a lower VBE, and with R1/R0 = 4.8 the drop then fell 6.4 % from -20 to 85 C. The drop is flat at R1/R0 = 7.9. We chose 7.0 (a fall of about 0.018 %/K), because the slight fall brings the two extreme crossings about a code inward. In DC runs on the schematic the drop at tt moves +0.65 % and -0.84 % at -20 and 85 C, and at most +0.65 % and -1.1 % at any MOS corner.
- The required replica gate spans 0.73 to 0.86 V over the crossings, and the DAC's code-0 gate sits 21 mV higher at the low end than at the high end, so the 2.5 mV taps could not hold every crossing within codes 4 to 27. The taps are 2.9 mV (112 ohm segments on a 6.1 kohm foot), about 7.0 mV a code at the replica gate. Half a step is at most about 3.2 % of replica resistance (at ff, -20 C, 1.32 V).
- From power-up at slow_cold nodeb lags nodea behind the sixty-four emitters, and the drop overshoots to 170 mV and VG to 0.92 V before they settle. A 0.3 pF capacitor on nodea removed the overshoot but did not bring the settling forward, so it was taken out. The comparator's input difference settles at 350 ns at slow_cold in the whole mixer (``powerup``, extracted core), so reset is now released at 380 ns and the first strobe comes at 471 ns. The search ends at 0.97 us, or at about 1.09 us when it ends at code 0 and strobes it once more, which leaves VG 110 ns to settle before the LO start at 1.2 us.
- The level-shift mirror XPSH has only 0.169 V of VSD at code 31 at slow_cold against 0.187 V needed, so it leaves saturation above about code 25 and delivers about 5.5 % less at code 31 (DC runs on the schematic). In the DAC transfer (``make record-dac-transfer``, extracted core) the shift at slow_cold falls from 204.5 mV at code 0 to 199.3 mV at code 23, the nominal code there, 196.2 mV at code 28, the highest code of CI's samples, and 193.2 mV at code 31. At tt it falls only from 201.9 to 198.0 mV over the whole range, which is the mirror's channel-length modulation. The search is not disturbed, because the replica sees its own gate, but VG then sits 3.8 mV (code 28) and 6.8 mV (code 31) above the replica's gate less 200 mV, and 8.3 and 11.3 mV above where the code-0 shift of the same corner would put it. The gain falls about 7 dB a volt of VG at the top codes (``make record-gain-code``), so this costs 0.03 to 0.08 dB, at 1.08 V only.
- We did not mend it. The mirror's VSD,sat is set by the pass gate's own overdrive, which every device on that gate shares, so XPSH can't be resized alone. A separate low-density diode fed through an nMOS copy of the branch current would add two mirror errors at every code, by our estimate 1 to 2 % each (about 4 mV of shift, not simulated), to remove an error that is there only at the top codes at 1.08 V. Halving the whole pass gate's density doubles its gate area, and the loop's settling from power-up was already the limit for the reset release. The case stays in ``signoff/pending`` with these figures.

The replica error in the 30 mismatch samples of the trim bench (extracted core) took three attempts to bring within +-10 %:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Replica error, 30 samples
     - What limited it
   * - Reference fed from ``bias_ref``, old DAC and comparator
     - -10.4 to +12.2 %
     - drop mismatch (sigma 2.4 to 3.3 %), two fast_hot samples at code 0 with range_err, the drawn comparator's offset at fast_hot
   * - With the redrawn comparator and the string fed from ``bias_ref``
     - -7.1 to +10.6 %
     - drop mismatch, one fast_hot sample at code 0 with range_err
   * - With eight and sixty-four diodes, R1/R0 = 7.0 and the larger step
     - -5.1 to +6.5 % (CI run at 6a8b9ca)
     - quantisation, half a step of up to 3.2 %

The budget of the target after these changes, from the runs named:

.. list-table::
   :header-rows: 1

   * - Term
     - Measured
     - Run
   * - Centring of the drop below 600 ohm at 200 uA
     - -2.6 % (116.8 mV at tt)
     - ``trim``, tt, nominal
   * - Drop over corners and temperature
     - -1.6 / +1.1 %
     - DC runs on the schematic and ``trim`` at every crossing
   * - Quantisation, one step above the target
     - 3.6 to 6.3 % a step
     - ``dactransfer``, ``landing_step_pct``
   * - Drop mismatch
     - sigma 1.2 to 1.4 %
     - ``trim``, 10 samples a corner
   * - Reference ratio
     - within 1 % of 19.5 over the corners, sigma about 0.5 % in mismatch
     - ``trim``
   * - Replica current
     - within 1 % of 200 uA over the corners, sigma about 0.35 % in mismatch
     - ``trim`` and ``chip``
   * - Comparator offset
     - -0.18 to -0.07 mV without mismatch, sigma 0.8 to 1.1 mV at 0.6 to 0.9 %/mV
     - ``cmpoffset``
   * - IREF
     - about -0.7 % of replica error for every +1 % of IREF (target -1 % for every +1 %)
     - ``make record-trim-iref``

With the bounded terms added and the random ones (3 sigma) as a root sum of squares, the worst crossing comes to about -9.8 % and +10.4 %, and the three corners of the specification to within +-10 %.

Top-level wiring and the main command
-------------------------------------

- The chip bench's rig repeated vmix_top's wiring to put an ammeter in the replica's feed, so vmix_top itself was simulated by no bench and a wiring change had to be made twice. Every whole-mixer bench (chip, ifbw, gaincode, settling, the noise search, trim, dactransfer, powerup, startup and the model's chain and tones runs) now instantiates vmix_top, and currents are read from the device probes of the schematic bias generator. The noise bench and the model's drain-impedance run drive the gates from the bench in place of the balun, so they keep wiring of their own. The comparator's inner nodes in the trim bench are named as in the extracted core (xcmp_x1), because signoff maps a schematic path to its extracted name only when the path starts at the deck's own instance of the cell. A ``--schematic`` run of the trim bench needs the hierarchical names instead.
- When vmix_wires and bias_gen gained the string feed's pin, the lopath, mixpair and replica gate benches kept their old instance lines. No row reads them, so CI did not run them, and ``make crossings`` found lopath and mixpair stopping on "Too few parameters" at every crossing. Their instances now carry the new pin, and ``tests/test_decks.py`` checks that every instance of a project sub-circuit in ``benches/`` and ``circuits/`` gives it as many nodes as it has pins. The DAC transfer record stopped too, because the bench now prints the replica's resistance and current in place of the old comparator margin, and ``scripts/records.py`` reads the new line.
- The trim rig had no routes between the blocks. With vmix_top's wire loads the comparator's inputs settle later from power-up, which is one reason for the later reset release.
- ``make sim`` ran the chip bench with its eight isolation samples, nine whole-chip runs. It now runs the chip once, about 5 minutes on one core (55 k points, 247 s of analysis at tt, extracted core), and the samples stay in ``make check``.

- In the chip, ifbw and trim runs at slow_cold the operating point at zero IREF converges only by ngspice's transient fallback. The same happens with the design before these changes (``trim`` at slow_cold on the old circuits). The search is held in reset until the bias has settled, and no decision in CI's run went against its input.

Extracted core against its schematic
------------------------------------

Every bench that the trim and settling work touched was run at tt, slow_cold and fast_hot on the schematic core (``signoff sim signoff/downmixer.toml chip ifbw dactransfer powerup startup refloop dacloop cmpoffset --schematic --samples 0``, and ``trim --schematic``) and compared with the same bench on the extracted core (``make record-chip``, ``make record-if-response``, ``make record-dac-transfer``, ``make record-trim`` for its nominal runs, ``signoff sim ... powerup``, and CI's run for the loops, the start-up and the offset). The other blocks are schematics in both.

.. list-table:: Schematic core / extracted core
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - Code and replica error, % (chip)
     - 15, -0.37 / 15, -0.37
     - 23, +2.18 / 23, +2.18
     - 7, -2.60 / 7, -2.60
   * - Conversion gain, dB (chip)
     - 2.42 / 1.35
     - 2.75 / 1.58
     - 1.43 / 0.53
   * - Gate swing p / n, V (chip)
     - 0.42 / 0.43, 0.67 / 0.69
     - 0.41 / 0.42, 0.66 / 0.68
     - 0.41 / 0.41, 0.64 / 0.66
   * - IF -3 dB bandwidth, GHz (ifbw)
     - 2.75 / 3.27
     - 2.46 / 3.02
     - 3.10 / 3.50
   * - LO at the IF port, dBm (chip)
     - -47.1 / -42.4
     - -48.6 / -43.8
     - -40.9 / -36.6
   * - Supply power, mW (chip)
     - 20.85 / 19.42
     - 17.23 / 16.04
     - 24.03 / 22.46
   * - IF settling, dB (chip)
     - -0.004 / -0.010
     - +0.005 / +0.003
     - +0.002 / -0.008
   * - Needed code, no mismatch (dactransfer)
     - 15.44 / 15.44
     - 23.73 / 23.73
     - 7.13 / 7.13
   * - Comparator input settled after power-up, ns (powerup)
     - 176 / 177
     - 342 / 350
     - 220 / 220

- The trim is the same on both netlists. In the nominal trim runs every strobe took the same decision on the same replica-minus-reference difference within 0.02 mV at each corner. A ``--schematic`` trim run ends with errors on its comparator probes (their names are the extracted ones), but the search, its strobes and the final code are printed before that.
- The signal path is not compared like for like. The balun was retuned to the extracted gates (7.6 fF to VSS and 2.1 fF to the drain each), so on the schematic core it is off tune and the gates swing 0.41 to 0.43 V instead of 0.64 to 0.69 V. Even so the schematic converts with 0.9 to 1.2 dB more gain, so the extracted parasitics (the drains' 16 fF each and the finger-by-finger gates) cost more than the larger swing gives back. With the smaller swing the FETs conduct for less of the cycle, their average resistance is higher, and the drain pole and with it the IF bandwidth fall by about 0.5 GHz. The LO at the IF port follows the swing. The supply current is about 1.2 mA higher on the schematic, which we did not trace to a device.

CI cost
-------

CI's script on a clean clone with an empty HOME took 31 min 1 s of wall time and 186 CPU-minutes (user plus system) on 8 cores at e9372ac, with two record runs on the machine for its first 9 minutes, 45 min 26 s and 269 CPU-minutes at 9521cc8 with nothing else running, 36 min 8 s and 226 CPU-minutes at f0ab2f6, and 37 min 50 s and 236 CPU-minutes at a980910, for the same work and the same values. All are over the project's budget of 25 minutes and 180 CPU-minutes, so no bench may add CPU until the cost is cut. The table gives each bench's runs in the run at e9372ac and the ngspice seconds of each, from its deck's writing to its log's last line (``python3 scripts/bench_cost.py build/signoff/downmixer build/signoff/vmix_core`` after ``.ci/run``). Each ngspice run is on one thread, so the seconds are close to its CPU time while no more runs than cores go at once. The model and noise benches run several decks at once inside one of signoff's slots, so the total (about 200 minutes) is more than the CPU that CI's script used. A fault's runs are those of the benches that its patched copy reruns. In the run at 9521cc8 every bench took 1.2 to 1.6 times as long (16,974 s in all), and in the run at f0ab2f6 14,229 s in all, so the machine's speed moved CI's time by half between runs of the same work.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Median s a run
     - Total s
   * - downmixer chip
     - 11
     - 283
     - 3466
   * - downmixer trim
     - 30
     - 72
     - 2290
   * - downmixer cmpoffset
     - 33
     - 53
     - 1814
   * - downmixer model
     - 3
     - 416
     - 1287
   * - downmixer ifbw
     - 3
     - 421
     - 1255
   * - downmixer fault if_base_bias_long
     - 3
     - 346
     - 1046
   * - downmixer noise
     - 3
     - 135
     - 416
   * - downmixer startup
     - 3
     - 53
     - 163
   * - vmix_core core
     - 8
     - 19
     - 157
   * - downmixer flow
     - 1
     - 59
     - 59
   * - downmixer dacloop
     - 3
     - 6
     - 17
   * - downmixer fault dac_miller_on_diode
     - 3
     - 4
     - 11
   * - downmixer refloop
     - 3
     - 2
     - 6
   * - downmixer ctrl
     - 1
     - 0
     - 0
   * - downmixer fault range_err_from_register
     - 1
     - 0
     - 0
   * - all
     - 109
     -
     - 11987

Outside the table, CI's CPU goes to pytest (about 30 s), the layout, its extraction and LVS, and signoff's own work. Within it, the chip bench's eight isolation samples (about 2,300 s), the trim's thirty samples and the offset bench's thirty-three runs take about half.

CI cost, second pass
--------------------

We cut the simulation time of CI's runs without dropping a row, a sample or a corner. The figures below come from ``signoff sim`` runs of the benches named, with the core extracted, on a machine shared with other runs, so their seconds are upper bounds.

- The eight mismatch samples of the chip bench read only the LO that leaves the RF port, which follows Q1's mean current and needs neither the search nor the IF's 8 ns window. The chip bench is now a command (``scripts/chip_bench.py``). At a corner it runs the whole chip as before. In a sample (signoff sets ``SIGNOFF_SEED`` for samples only) it runs ``benches/isolation.sp``, which sets the code from five operating points (``benches/dc_search.inc``) and reads the RF port 3 to 4 ns after the LO start. A drop reference found in its low-current state at any operating point, or anywhere in the run, fails the run. Two tt samples gave the codes of their whole-chip runs at a980910 (17 and 14) and an isolation of 52.91 and 49.61 dB against 52.58 and 49.15 dB. The short window reads 0.3 to 0.5 dB high because Q1's current is still about 2 % short 3 ns after the LO start, and the row's limit is 25 dB. A sample takes 62 to 64 s of analysis (6,200 points) instead of about 280 s.
- The noise and model benches searched with a 1.2 us transient of the product's search before their own runs, which start from an operating point. They now take the code from the same five operating points (``benches/code_search.sp``). At tt the code (15), the noise figure (18.45 dB), ICP1 (-1.496 dBm) and the model agreement (-0.0099 dB) are those of the run at a980910, and each run saves 76 to 79 s.
- The trim bench held every step to 100 ps, and the chip and IF band benches did the same over their search, because a .tran step also caps the step. A 1 ns cap leaves a trim run at tt a quarter of the points (3,477 against 12,384) and half the time (33 against 66 s), because the truncation error still shortens the steps through each decision and the clock's edges are breakpoints. The twenty slow_cold and fast_hot trim samples took the same decisions at every strobe and ended at the same codes as in CI's run at a980910. The difference at every strobe within 10 mV of the threshold moved by at most 10 uV (99 uV at strobes 60 to 100 mV away, where VG was still settling), and the replica errors by at most 0.02 %. The chip at tt kept its gain within 0.0001 dB and its settling figure (-0.0092 against -0.0095 dB) with 44,893 points instead of 54,872. The trim run now ends 0.7 us after the reset release instead of 0.8 us, 109 ns after DONE.
- The offset bench ramped its input through 60 strobes. It now halves -32 to +32 uA (about 19 mV either side) eleven times. Each trial is a short run of its own from the operating point with two strobes, and the second answer is kept, so it follows a decision on the same input. The product strobes once every six clocks, so its decisions also start from a settled reset. The threshold lies between the last trials answered high and low, 0.017 to 0.020 mV apart. The offsets are -0.099, -0.087 and -0.157 mV at tt, slow_cold and fast_hot against -0.131, -0.071 and -0.181 mV from the ramps at a980910, and ten tt samples agree with the ramps within 0.11 mV. A run takes about 25 s instead of 53 s. A 1 ns step cap there saved nothing and coarsened the decision time, so the trials keep the 100 ps cap.
- We also tried the operating-point search in the IF band bench. Its bandwidth at slow_cold fell from 3.021 to 2.973 GHz, with the 0.5 GHz tone 0.04 dB higher and the tones from 2 GHz up 0.02 to 0.05 dB lower. The same deck with every step held to 0.25 ps from the LO start gave 3.036 GHz, so the difference came from the integration, not from the start. Placing the 0.5 ps grid at the window instead of 1 ns before it moved the 0.5 GHz tone by 0.17 dB at tt. The bandwidth is therefore uncertain by about 0.05 GHz from the integration alone, which is its whole margin at slow_cold. The IF band bench keeps the product's search with the 1 ns cap (3.0211 GHz at slow_cold against 3.0214 GHz before).

The trim bench read the comparator's inner nodes by the flat names of the extracted core (``xcmp_x1``), because signoff maps a schematic path only when it starts at the deck's own instance of a cell, and the core sits inside ``vmix_top``. Each probe now joins the node under both names through two 1 Mohm resistors. A netlist holds only one of the names, and the other becomes a node that hangs from its resistor alone, so the probe reads the node on both netlists and loads neither. With ``--schematic`` the trim at tt now runs to its end, with the same strobes and code as extracted, and its regeneration nodes dip to -0.146 and -0.119 V against -0.035 and -0.005 V extracted.

CI's script on a clean clone with an empty HOME then took 22 min 42 s of wall time and 134 CPU-minutes (user plus system) at 5fa1196, alone on 8 cores, and ended SIGNOFF PASS on both configurations. A run at 87d4542 with two other jobs on the machine took 36 min 7 s and 153 CPU-minutes, and its model and noise benches failed at fast_hot, because the search deck left the RF port open and the operating point found no solution there. The search deck now terminates the port, and an operating point that gives no number stops the run with an error. Every value of the run at 5fa1196 equals that of the run at a980910 within 0.1 % (0.001 in its unit for values under 1), except those of the benches changed here: the isolation samples (0.2 to 0.75 dB higher, one 0.43 dB lower), the offsets (within 0.12 mV), the trim samples' replica errors (within 0.02 %) and ``if_settling`` at fast_hot (-0.0047 against -0.0079 dB). The table gives each bench's runs in that run and the ngspice seconds of each, from its deck's writing to its log's last line (``python3 scripts/bench_cost.py build/signoff/downmixer build/signoff/vmix_core``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Median s a run
     - Total s
   * - downmixer spec/trim
     - 30
     - 25
     - 1741
   * - downmixer spec/chip
     - 11
     - 72
     - 1539
   * - downmixer spec/ifbw
     - 3
     - 488
     - 1433
   * - downmixer spec/model
     - 3
     - 441
     - 1343
   * - downmixer faults/if_base_bias_long
     - 3
     - 315
     - 927
   * - downmixer spec/cmpoffset
     - 33
     - 22
     - 744
   * - downmixer spec/noise
     - 3
     - 114
     - 341
   * - downmixer spec/startup
     - 3
     - 74
     - 211
   * - vmix_core spec/core
     - 8
     - 22
     - 177
   * - downmixer spec/flow
     - 1
     - 75
     - 75
   * - downmixer spec/dacloop
     - 3
     - 8
     - 25
   * - downmixer faults/dac_miller_on_diode
     - 3
     - 4
     - 13
   * - downmixer spec/refloop
     - 3
     - 3
     - 7
   * - downmixer spec/ctrl
     - 1
     - 0
     - 0
   * - downmixer faults/range_err_from_register
     - 1
     - 0
     - 0
   * - all
     - 109
     -
     - 8578

The planted fault on the model bench runs the whole model bench again at every corner after the specification's runs, and its 5 to 7 minutes are the tail of CI's wall time. The IF band bench (about 490 s a run) is now the longest single run, and the queued work has to fit in what is left under 180 CPU-minutes (43 after the LO trap below).

With the LO trap ahead of the IF pair merged, CI's script took 23 min 10 s and 137 CPU-minutes at 349e087, alone on 8 cores, and ended SIGNOFF PASS on both configurations. The trap raised the chip bench's points at tt from 44,893 to 49,109 and the gain by 0.27 to 0.29 dB at every corner, and put the LO at the IF port at -56.9, -52.2 and -51.6 dBm (``chip``, extracted core). Each bench's runs and seconds in that run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Median s a run
     - Total s
   * - downmixer spec/chip
     - 11
     - 89
     - 1927
   * - downmixer spec/ifbw
     - 3
     - 579
     - 1699
   * - downmixer spec/model
     - 3
     - 480
     - 1418
   * - downmixer faults/if_base_bias_long
     - 3
     - 310
     - 1016
   * - downmixer spec/trim
     - 30
     - 27
     - 972
   * - downmixer spec/cmpoffset
     - 33
     - 22
     - 772
   * - downmixer spec/noise
     - 3
     - 136
     - 413
   * - downmixer spec/startup
     - 3
     - 77
     - 242
   * - vmix_core spec/core
     - 8
     - 25
     - 203
   * - downmixer spec/flow
     - 1
     - 80
     - 80
   * - downmixer spec/dacloop
     - 3
     - 11
     - 32
   * - downmixer faults/dac_miller_on_diode
     - 3
     - 4
     - 12
   * - downmixer spec/refloop
     - 3
     - 4
     - 10
   * - downmixer spec/ctrl
     - 1
     - 0
     - 0
   * - downmixer faults/range_err_from_register
     - 1
     - 0
     - 0
   * - all
     - 109
     -
     - 8796

At e376fa1, which changes only records, documents and a record reader after 349e087, CI's script took 22 min 56 s and 120 CPU-minutes with two other simulations on the machine, ended SIGNOFF PASS on both configurations and gave every value of the run at 349e087. The CPU-minutes of runs of the same work have ranged from 120 to 137 on this machine. At 2f47e4b, alone on the machine, it took 21 min 21 s and 128 CPU-minutes with the same values and verdicts.

RF match
--------

The RF port of the extracted core is about 12 - j28 ohm at 60 GHz with the LO on, a return loss near 3.2 dB. ``rf_match`` sits between the RF pin and the core's rf pin, outside the drawn core, and holds every part of the match, so the core's layout is unchanged. The pin's wire load stays in vmix_wires on the pin side. The coils are ideal inductors with the series resistance of Q 10 at 60 GHz, as in the balun. Their ground capacitance and the match's wire loads are lumped at the core's side and at the pin (see the second pass below).

- A shunt coil of 198 pH at the core's rf pin cancels part of the port's capacitance.
- A series coil of 138 pH runs from there to the pin.
- A series trap at the pin (65 pH and 28.4 fF of cap_cmim, 117 GHz) is the shunt capacitor that the match needs at 60 GHz and shorts the second LO harmonic at 118 GHz.

The design was done on port impedances from a scratch deck that is not in the repository. It is the ifbw rig with the code forced to the chip bench's codes (15, 23 and 7), the LO started from the operating point, and eight tones at 57, 57.5, 58.5, 60, 62, 63, 64 and 65 GHz (IFs 2, 1.5, 0.5, 1, 3, 4, 5 and 6 GHz), read over a 2 ns window 8 ns after the LO start, with the core extracted. Without the match it gives the chip bench's figures at 60 GHz (3.19 dB and 12.04 - j27.85 ohm at tt), and 4.05 dB at 57 GHz. Values were fitted to these impedances by a short script, which treats the port as a fixed impedance at each tone.

- A single shunt coil of about 85 pH at the pin would match the port to 14 dB or better over 57 to 64 GHz for about 1 dB of loss, because the port's parallel resistance (about 77 ohm) is already close to 50 ohm. It does nothing for the second LO harmonic. From the scratch deck at tt with and without a 10 ohm shunt at the pin, the port's source impedance at 118 GHz is about 8 - j13 ohm, so a trap at the pin must stay near 1.5 ohm to take off the 16 dB needed. A trap at 118 GHz folded into the shunt coil does that at tt, but the cap_cmim corners (±10 %) move its notch by 5 %, and the harmonic then falls only 6 to 12 dB by the same calculation. A trap with a low enough impedance at both capacitor corners would cost about 2.5 dB at 60 GHz. We therefore put a series coil between the core and the trap. At 118 GHz it is about 100 ohm, against which the trap's few ohms are enough at either capacitor corner.
- The first tuning of that network (132 pH in series, 166 pH in shunt, 61 pH and 30.4 fF in the trap) gave only 11.2 dB of return loss at 58.5 GHz at slow_cold (scratch deck, extracted core). The core's port had moved to about 12.9 - j29.7 ohm at 60 GHz once the match was in place, because a resistive mixer's input depends on how its image frequency is terminated. We took the port impedance back through the known match at each tone and tuned again on it, which gave the values above.

.. list-table:: Chip bench with the first cut of rf_match (each coil in two halves with a 1.6 um cap_cmim to VSS between them), before main's 1 ns step cap and input LO trap were merged, extracted core (``signoff sim signoff/downmixer.toml chip --corner CORNER --samples 0``); figures before the match from ``make record-chip``
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - RF return loss at 60 GHz, dB (3.19, 3.24 and 3.10 before)
     - 16.50
     - 15.45
     - 16.88
   * - Second LO harmonic at the RF pin, dBm (-24.1, -24.0 and -24.8 before)
     - -52.3
     - -45.9
     - -47.3
   * - Conversion gain, dB (1.35, 1.58 and 0.53 before)
     - 2.62
     - 2.71
     - 1.98
   * - LO-to-RF isolation without mismatch, dB (50.9, 51.0 and 51.5 before)
     - 48.9
     - 49.0
     - 49.5
   * - LO at the IF port, dBm (-42.4, -43.8 and -36.6 before)
     - -42.3
     - -43.7
     - -36.5
   * - Supply power, mW (19.42, 16.04 and 22.46 before)
     - 19.42
     - 16.03
     - 22.45
   * - Gate swing p / n, V
     - 0.67 / 0.69
     - 0.67 / 0.68
     - 0.64 / 0.66
   * - Points of the run (about 48 k to 55 k at tt before)
     - 98,024
     - 75,381
     - 73,377

The gain rose by 1.3, 1.1 and 1.4 dB, against about 2.8 dB of mismatch loss recovered, so the match itself loses about 1.4 to 1.7 dB. The LO now leaves the RF pin about 2 dB stronger, because the pin is matched at 59 GHz too, and isolation stays far above its row. The core's rf node carries 27 to 28 mV of the 118 GHz harmonic against about 20 mV before, because the series coil lifts the node's impedance at 118 GHz (scratch deck).

The ifbw bench now reads the port at ten tones, two of them below the LO. Its return loss with the match (``signoff sim signoff/downmixer.toml ifbw --corner CORNER --samples 0``, extracted core, read back with scikit-rf) is at least 14.4 dB from 56.5 to 67 GHz at every corner. The scratch deck adds 57 and 58.5 GHz, where slow_cold reads 14.7 and 14.1 dB and fast_hot 16.9 and 16.4 dB.

.. list-table:: RF return loss with the LO on, dB (ifbw, extracted core)
   :header-rows: 1

   * - RF tone, GHz
     - tt
     - slow_cold
     - fast_hot
   * - 56.5
     - 16.5
     - 15.0
     - 17.1
   * - 57.5
     - 15.9
     - 14.4
     - 16.7
   * - 59.5
     - 15.9
     - 14.8
     - 16.5
   * - 60
     - 16.5
     - 15.5
     - 16.9
   * - 61
     - 18.2
     - 17.4
     - 18.1
   * - 62
     - 20.7
     - 19.9
     - 19.8
   * - 63
     - 23.9
     - 22.5
     - 21.8
   * - 64
     - 28.7
     - 24.3
     - 24.3
   * - 65
     - 37.8
     - 24.1
     - 27.1
   * - 67
     - 26.9
     - 19.9
     - 28.8

The IF bandwidth in the same runs is 3.33, 3.07 and 3.54 GHz, against 3.27, 3.02 and 3.50 GHz before (``make record-if-response``), so the match does not narrow it.

- With the first cut each chip or ifbw run took about 1.8 times the points at tt (98 k against 55 k in the chip bench, 113 k against 65 k in ifbw), nearly all of them in the 7 ns between the LO start and the fixed step grid. In 4 ns scratch runs at tt the match took the LO part from 6.2 k to 10.8 k points. Without the two mid-coil capacitors it took 8.9 k, and replacing the trap by a plain capacitor changed nothing more, so the coils themselves set most of the extra steps. The bench cost table above predates the match.

RF match, second pass
---------------------

Main's chip command bench, its operating-point code search and the input LO trap were merged into the match's branch, and the match was redrawn for simulation cost. Its network and values are those of the first cut.

- The shunt coil (198 pH, 7.46 ohm) and the series coil (138 pH, 5.20 ohm) are each one ideal inductor with its series loss.
- Each coil's ground capacitance (about 4 fF, the 1.6 um cap_cmim of the first cut) is split between its ends and joined to the wire loads there, 5.1 fF at the core's side and 3.1 fF at the pin.
- The trap is unchanged (65 pH, 2.45 ohm and a 4.3 um cap_cmim).
- A 10 mA source across each of the three ideal coils circulates a loop current through the coil alone.

The first cut's chip bench took about twice the points of the bench without the match, and the cause was step control. ngspice judges the error of each capacitor's charge and each coil's flux against the larger of that quantity and chgtol (1e-14). The fF loads hold far less charge than chgtol, so they cost almost nothing. The match's coils carry no DC, and their flux from a few tenths of a milliampere of RF is just above it, so their error was judged against that small flux, and the steps were cut to follow the harmonics that the core's switching puts on it. The loop current gives each coil a flux of 0.65 to 2 pWb to scale its error against. A linear coil carries it with no voltage across it, so it changes no other voltage or current, and an ideal current source adds no noise and no AC source. The first cut's mid-coil capacitors also added resonances near 350 and 420 GHz with the coil halves, because cap_cmim has only 55 mohm in series.

The attempts were compared in a scratch deck that is not in the repository, and the best was then run in the chip bench. The deck is the isolation bench's rig (code 15 from operating points, LO from 20 ps) with the ifbw bench's ten tones at -40 dBm each, run to 5.02 ns with the 0.5 ps grid from 3.02 ns, tt, extracted core. Points are counted up to 3.02 ns and the port is read over the 2 ns after.

.. list-table:: Scratch deck at tt, extracted core
   :header-rows: 1

   * - Match
     - Points to 3.02 ns
     - Worst return loss from 57.5 to 64 GHz, dB
     - Second LO harmonic at the pin, dBm
   * - Shorted (main's circuit)
     - 5,300
     - 3.3
     - -24.0
   * - One coil each, no mid-coil capacitors, 1 fF wire loads
     - 7,186
     - 16.0
     - -52.4
   * - The same without the 1 fF wire loads
     - 7,199
     - 16.1
     - -52.3
   * - The same as the second row, loop currents in the shunt and series coils
     - 6,442
     - 16.0
     - -52.4
   * - The same, loop currents in all three coils
     - 5,449
     - 16.1
     - -52.4
   * - As committed (loop currents, ground capacitance at the coils' ends)
     - 5,443
     - 16.7
     - -52.7

.. list-table:: Chip bench at tt, extracted core
   :header-rows: 1

   * - Match
     - Run
     - Points
     - Analysis time, s
     - Return loss at 60 GHz, dB
     - Second LO harmonic at the pin, dBm
     - Conversion gain, dB
   * - Shorted (main's circuit)
     - scratch copy of the chip deck with rf_match a 0 V source
     - 49,110
     - 330
     - 3.56
     - -23.9
     - 1.63
   * - One coil each, no mid-coil capacitors, 1 fF wire loads
     - ``signoff sim signoff/downmixer.toml chip --corner tt --samples 0``
     - 60,012
     - 423
     - 17.19
     - -52.4
     - 2.62
   * - As committed without the loop currents
     - scratch copy of the chip deck
     - 59,681
     - 360
     - 18.00
     - -52.8
     - 2.61
   * - As committed (loop currents, lumped ground capacitance)
     - the same
     - 49,732
     - 322
     - 17.98
     - -52.7
     - 2.60

The committed match costs the chip bench 1.3 % more points at tt than main's circuit, which took 49,109 points in CI's run at 349e087 and 49,110 in the scratch copy, or 10.8 % more than the 44,893 points of main before its input LO trap. The seconds come from a machine shared with six to ten other ngspice runs and are upper bounds.

.. list-table:: Chip bench with the committed match, extracted core (``signoff sim signoff/downmixer.toml chip --corner CORNER --samples 0``)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code
     - 15
     - 23
     - 7
   * - Points
     - 49,732
     - 50,555
     - 49,660
   * - Analysis time, s
     - 322
     - 352
     - 322
   * - RF return loss at 60 GHz, dB
     - 17.98
     - 15.95
     - 19.52
   * - Second LO harmonic at the RF pin, dBm
     - -52.7
     - -46.5
     - -47.8
   * - Conversion gain, dB
     - 2.60
     - 2.69
     - 1.96
   * - LO-to-RF isolation without mismatch, dB
     - 49.1
     - 49.2
     - 49.9
   * - LO at the IF port, dBm
     - -56.8
     - -52.1
     - -51.5
   * - Supply power, mW
     - 19.41
     - 16.03
     - 22.43
   * - Gate swing p / n, V
     - 0.67 / 0.69
     - 0.67 / 0.68
     - 0.64 / 0.66
   * - IF settling, dB
     - -0.0091
     - -0.0072
     - -0.0089

Against main after its input LO trap (1.63, 1.86 and 0.81 dB), the match adds 0.97, 0.83 and 1.15 dB of gain. The LO at the IF port is within 0.2 dB of main's figures at every corner. The return loss at 60 GHz is 0.5 to 2.6 dB higher and the harmonic 0.4 to 0.6 dB lower than in the first cut's runs, which also lacked main's input LO trap. We did not separate the two changes.

The ifbw bench (``signoff sim signoff/downmixer.toml ifbw --corner CORNER --samples 0``, extracted core) took 59,974, 60,736 and 59,773 points at tt, slow_cold and fast_hot, against 113 k at tt with the first cut, and 379, 568 and 445 s from its deck's writing to its log's last line. Its IF bandwidth is 3.32, 3.06 and 3.53 GHz, against 3.27, 3.02 and 3.50 GHz with main's input LO trap and no match. The RF port's return loss is at least 14.6 dB from 56.5 to 67 GHz at every corner, and the worst tone between 57 and 64 GHz is 57.5 GHz (14.6 dB at slow_cold).

.. list-table:: RF return loss with the LO on, dB (ifbw, extracted core)
   :header-rows: 1

   * - RF tone, GHz
     - tt
     - slow_cold
     - fast_hot
   * - 56.5
     - 17.4
     - 15.3
     - 19.0
   * - 57.5
     - 16.7
     - 14.6
     - 18.5
   * - 59.5
     - 17.2
     - 15.2
     - 18.8
   * - 60
     - 18.0
     - 16.0
     - 19.5
   * - 61
     - 20.2
     - 17.9
     - 21.6
   * - 62
     - 23.2
     - 19.8
     - 24.7
   * - 63
     - 26.3
     - 20.8
     - 29.5
   * - 64
     - 27.4
     - 20.6
     - 40.0
   * - 65
     - 25.5
     - 19.4
     - 37.9
   * - 67
     - 20.5
     - 16.5
     - 24.9

The noise bench's frozen-LO deck and the model bench's drain-impedance deck now feed the core's rf pin through ``rf_match`` from 50 ohm, and the chip, noise and model benches list ``rf_match`` among their cells. A test holds every whole-chip cell list of the configurations to the cells that ``vmix_top`` instantiates.

.. list-table:: Model and noise benches at tt with the match, extracted core
   :header-rows: 1

   * - Figure
     - With the match
     - Main before its input LO trap (CI run at 5fa1196)
   * - Model agreement (``model_agreement``), dB
     - -0.067
     - -0.010
   * - Input 1 dB compression of the model (``input_compression``), dBm
     - -2.67
     - -1.50
   * - Input 1 dB compression of the chain run, dBm
     - -2.73
     - not read
   * - Chain gain at -30 dBm, dB
     - 2.57
     - not read
   * - Drain's IF impedance, ohm
     - 94.1 - j8.7
     - not read
   * - SSB noise figure (``noise_figure``, at most 16 dB), dB
     - 17.25
     - 18.45

The runs are ``signoff sim signoff/downmixer.toml model --corner tt`` and ``signoff sim signoff/downmixer.toml noise --corner tt``. The compression point falls by 1.2 dB, close to the gain that the match adds in the chip bench at tt (0.97 dB), because the core now takes more of the source's power. The noise figure falls by 1.2 dB, with a frozen gain of 2.78 dB. In this estimate the match's loss enters through the conversion gain of the transient run. The frozen-LO .noise runs at the 1 GHz IF, where the shunt coil nearly shorts the pin's side of Crf, so the match's resistors are not weighed as they are at 60 GHz. The noise figure still misses the stretch row of 16 dB, as on main. At slow_cold and fast_hot it is 16.05 and 18.77 dB, with frozen gains of 2.87 and 2.20 dB (``signoff sim signoff/downmixer.toml noise --corner CORNER --samples 0``).

Not done with the second pass:

- The loop currents were compared with the same match without them at tt only. In the chip bench they moved the gain by 0.010 dB, the return loss by 0.02 dB, the harmonic by 0.05 dB and the settling figure from -0.0027 to -0.0091 dB, inside its 0.02 dB row.
- The model bench was run at tt only, and the chip bench's eight isolation samples and the crossings were not run.
- The datasheet, ``doc/records`` and the bench cost tables above still predate the match, until ``make record-chip``, ``make record-if-response`` and a CI run are made again.

Trim code under mismatch
------------------------

In mismatch the search's final code had a sigma of 2.7 to 2.9 codes in CI's samples, although the VG that the parts need (about 9 mV sigma) and the DAC's scatter at a fixed code (about 12 mV) add to only 15 mV, about two codes. We split the spread into its terms with copies of the trim bench in which one group of devices carries its mismatch, then cut the DAC's own terms and sized the step from the range.

The kit draws each device's mismatch inside the device's own subcircuit (``agauss`` and ``gauss`` scaled by the instance parameter ``mm_ok``), so ``mm_ok=0`` on an instance removes its draws and leaves every other device as it was. ``scripts/mismatch_groups.py`` takes the deck and cells of one trim sample from signoff (which loads the ``*_mismatch`` libraries of the kit), adds ``mm_ok=0`` to every kit device outside the chosen group, and finds the code by operating points, bit by bit as the controller does. The crossing is then interpolated between the code found and the next one up, which gives a code with a fraction and avoids the rounding of small terms. ``make mismatch-groups`` runs it at tt (outside CI). Note that a device's draw depends on which other devices draw, so seed N of a copy is not seed N of CI's run, and only the sigmas compare.

The operating points leave out the comparator and the search's timing, so both were checked with copies of the whole transient search (``--search``):

- With the comparator's mismatch alone, all 10 samples ended at code 15, where the nominal crossing is at 15.26 and the comparator saw +1.57 mV at its last strobe. Its offset (0.8 to 1.1 mV sigma in ``cmpoffset``) is worth about 0.15 code.
- With every group's mismatch, the transient search ended at the code of the operating points at 7 of 10 seeds, and one code off at the other three, whose crossings lay within 0.2 code of a boundary.

Terms of the code's sigma at tt (extracted core, other blocks as schematics). The operating points are ``python3 scripts/mismatch_groups.py --groups GROUP --seeds 1-20`` on the run folder of ``signoff sim signoff/downmixer.toml trim --corner tt``, the same as ``make mismatch-groups``, and the transient search is the same with ``--search``. The sigma at VG is the sigma of the interpolated code times the step at tt (7.14 mV before, 8.70 mV after).

.. list-table::
   :header-rows: 1

   * - Group (devices with mismatch)
     - Samples (seeds)
     - Before, mV at VG
     - Before, codes
     - After, mV at VG
     - After, codes
     - Run
   * - Replica FET, four fingers in the core (4)
     - 20 (1 to 20)
     - 6.0
     - 0.84
     - 6.0
     - 0.69
     - operating points
   * - Replica current: IREF mirror, sink cascode, replica mirror and cascodes (16)
     - 20 (1 to 20)
     - 0.9
     - 0.13
     - 0.9
     - 0.11
     - operating points
   * - Level shift: XPSH and the 10 kohm rppd (2)
     - 20 (1 to 20)
     - 1.4
     - 0.20
     - 1.4
     - 0.16
     - operating points
   * - Drop reference: ``bias_ref`` without its output mirrors (90)
     - 20 (1 to 20)
     - 12.9
     - 1.82
     - 12.9
     - 1.48
     - operating points
   * - Reference mirror: XMPREF, XRREFS, XMNREFD and the reference rppd (4)
     - 20 (1 to 20)
     - 0.8
     - 0.11
     - 0.8
     - 0.09
     - operating points
   * - Comparator (67)
     - 10 (1 to 10)
     - below 1.1
     - below 0.15
     - below 1.1
     - below 0.13
     - transient search
   * - DAC buffer: ``dac_amp`` and XPDAC (16)
     - 20 (1 to 20)
     - 7.3
     - 1.02
     - 2.6
     - 0.30
     - operating points
   * - String foot and segments (33)
     - 20 (1 to 20)
     - 1.6
     - 0.22
     - 0.7
     - 0.08
     - operating points
   * - String feed mirror: XPSTR, XPCAS, XNFOL, XNSNK (4)
     - 20 (1 to 20)
     - 1.2
     - 0.17
     - 1.2
     - 0.14
     - operating points
   * - Root sum of squares
     -
     - 16.3
     - 2.28
     - 14.7
     - 1.69
     -
   * - Every group at once (236)
     - 20 (1 to 20) before, 60 (1 to 60) after
     - 13.0
     - 1.82
     - 14.7
     - 1.69
     - operating points

The groups left unchanged were not rerun after the change, so their millivolts are carried over and divided by the new step. With 20 samples a sigma is known to about 16 %. The run of every group at once before the change came out 20 % below the root sum, and the 60 samples after it agree with theirs.

- The unnamed term is the drop reference's, counted twice. One branch current sets the reference drop and, through XPSTR, XPDAC and XPSH, every tap, the buffer's bias and the level-shift current that lifts VG through the VG filter. A branch current high by its sigma lowers the VG that the part needs by 4.6 mV and raises the DAC's VG at a fixed code by 8.3 mV (code 16), and the two move the code the same way (their correlation over the 20 samples is -1.00), 12.9 mV in all against 9.5 mV for independent terms. The 12 mV of scatter at a fixed code counted earlier was mostly this share.
- Within the drop reference (10 samples each) the amplifier pair XM1 and XM2 gives 7.3 mV, the branch pMOS XPA and XPB 5.6 mV, the 72 diodes 5.0 mV and R0 with R1 2.9 mV. These devices are outside the DAC, and they were not changed here.
- Within the buffer (10 samples each) the nMOS load gave 8.7 mV, the divider 2.6 mV, the input pair 2.3 mV, the VG filter 1.0 mV and the bias 0.1 mV. The load's input-referred offset falls only with its length, so XM3 and XM4 went from 1u/1u to 4u/4u. The divider is 2 um wide and the filter 1 um wide, at the same resistances, and the string's foot is 2 um wide.
- The DAC's own devices (buffer, string and feed mirror) now scatter VG at code 16 by 2.9 mV sigma, against 7.5 mV before. With the drop reference's share VG at code 16 still scatters by 8.8 mV (60 samples).
- The longer load added gate at the mirror node, and the DAC loop's phase margin fell from 72.4 to 63.3 deg at tt and from 70.8 to 60.5 deg at fast_hot (65.0 deg at slow_cold), with the unity gain near 12 MHz as before (``signoff sim signoff/downmixer.toml dacloop --corner CORNER``, before and after). The loop gain at code 0 and fast_hot fell from 25.2 to 23.5 dB.

The step is sized from the range. With the new buffer and the old string, the nominal crossing of the ten corners of ``crossings/trim.toml`` spans codes 3.71 (ff, wcs, 85 C, 1.08 V) to 24.71 (ss, 85 C, 1.08 V), 21.0 steps of 6.66 to 7.17 mV, about 147 mV at VG. Four sigma of 14.8 mV at both ends add 118 mV, and (147 + 118) / 31 gives 8.56 mV a step. The segments are 137 ohm (5.0 um at 10 um wide) and the foot 5.6 kohm (2 um wide), which puts code 0 4.75 old steps lower, so the nominal crossings land about four sigma from both ends. The top tap stays near 0.25 V. These operating points are from ``python3 scripts/mismatch_groups.py --nominal --corner PROCESS,VDD,TEMP,PASSIVES`` on the same tt run folder (no mismatch, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner of ``crossings/trim.toml``
     - Nominal crossing, code
     - Step at VG, mV
     - Step at the replica, % of the target
   * - tt
     - 15.59
     - 8.69
     - 6.66
   * - slow_cold
     - 22.23
     - 8.54
     - 6.76
   * - fast_hot
     - 8.55
     - 8.31
     - 5.08
   * - ss, bcs, -20 C, 1.08 V
     - 23.69
     - 8.42
     - 7.08
   * - ff, wcs, 85 C, 1.08 V
     - 6.78
     - 8.50
     - 5.42
   * - ff, -20 C, 1.32 V
     - 9.46
     - 8.75
     - 7.30
   * - tt, bcs
     - 16.13
     - 8.66
     - 6.16
   * - tt, wcs
     - 14.84
     - 8.73
     - 7.04
   * - ss, 85 C, 1.08 V
     - 23.95
     - 8.16
     - 4.90
   * - ff, -20 C, 1.08 V
     - 9.28
     - 8.71
     - 7.01

The search ends at the code below the crossing, so the nominal final code is the whole part of these figures.

- Quantisation, half a step, is now up to 3.65 % of the target (ff, -20 C, 1.32 V) and 3.33 % at tt, against up to 3.2 % with the old step. It replaces the 2.6 % of the error budget. The reference still sits 2.6 % below 600 ohm, which centred the old half step. About 3.3 % would centre the new one, and that change belongs to the reference rppd in the core, which was not changed here.
- Only a smaller sigma buys back a finer step. The drop reference is the lever: halving its term (a 4x larger amplifier pair and branch pMOS would take it to about 7.4 mV by the sub-terms above) would bring the sigma to about 10 mV and the step back to about 7.4 mV. The replica FET's 6.0 mV is next.

The search in CI's thirty samples (``signoff sim signoff/downmixer.toml trim --corner tt,slow_cold,fast_hot -j 2``, extracted core, seeds 1 to 10 at each corner, 10 min 15 s of wall time and 20 CPU-minutes on two cores) now ends within codes 6 to 25:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Sigma, codes
     - Replica error, %
   * - tt
     - 13 to 18
     - 1.70
     - -3.47 to +5.72
   * - slow_cold
     - 20 to 25
     - 1.69
     - -2.78 to +6.39
   * - fast_hot
     - 6 to 11
     - 1.77
     - -6.32 to +2.77

Every search made its five decisions the right way and none set RANGE_ERR. Before the change, the ten tt samples (``signoff sim signoff/downmixer.toml trim --corner tt``) ended at codes 12 to 20 with a sigma of 2.5 codes and errors of -3.37 to +5.12 %. The error range is a little wider than before because the step is coarser.

Two project rows hold the margin on these samples: ``trim_code_margin`` (``trim.code`` within 2 and 29) and ``trim_replica_error_mismatch`` (``trim.replica_error_pct`` within +-10 %, half the window of the specification's ``replica_error``). Both read figures that the trim bench already prints, so CI runs no more trim samples than before. No project row held the error within +-10 % before.

``make crossings`` now ends its table with the trim's nominal code, replica error and RANGE_ERR at each crossing (``scripts/crossing_codes.py`` on the target's ``values.csv``), since the rows give only the least and the greatest code. The two extreme crossings end at code 23 (ss, bcs, -20 C, 1.08 V, +3.90 %) and code 6 (ff, wcs, 85 C, 1.08 V, +2.60 %) in the transient search (``signoff sim crossings/crossings.toml trim --corner ss_bcs_cold_low,ff_wcs_hot_low``, extracted core, no mismatch), as the operating points above predict. The whole ``make crossings`` on the final design (extracted core, no mismatch, schematics of the other blocks) printed this table at its end:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - Replica error, %
   * - ss, bcs, -20 C, 1.08 V
     - 23
     - +3.90
   * - ff, wcs, 85 C, 1.08 V
     - 6
     - +2.60
   * - ff, -20 C, 1.32 V
     - 9
     - +1.95
   * - ss, wcs, 85 C, 1.08 V
     - 22
     - +0.88
   * - ff, bcs, -20 C, 1.08 V
     - 9
     - +5.27
   * - tt, bcs, 27 C, 1.2 V
     - 16
     - -1.22
   * - tt, wcs, 27 C, 1.2 V
     - 14
     - +4.39

Every search made its decisions the right way and none set RANGE_ERR. The codes span 6 to 23, against 4 to 25 in the first table of the crossings. The DAC loop's phase margin there is 60.6 to 65.2 deg (70.1 to 73.8 deg before). The whole chip at ff, wcs, 85 C, 1.08 V converts with +0.64 dB of gain at code 6, the LO at the IF port at -55.3 dBm and an IF settling figure of +0.0008 dB. The target took 39 min of wall time and 66 CPU-minutes on two cores of a loaded machine and passed.

- In the first runs of ``make mismatch-groups`` the copies gave no figures, because the run folder named the start-up file by a relative path and ngspice started in each copy's own folder, so the kit's OSDI models were never loaded. The script now passes the absolute path.
- A trim sample costs what it did: ``python3 scripts/bench_cost.py`` on the two runs gives a median of 25 s a run before (10 tt samples) and 26 s after (30 samples).
- The DC supply current at tt with the LO idle is 12.285 mA before and after the change (the operating points above), since the string and buffer currents are set by their mirrors.
- The top of the range now sits about 13 mV higher at VG than before (0.738 V at code 31 and slow_cold, against about 0.725 V by the operating points of the old string), where the level-shift mirror XPSH is out of saturation. The shift falls from 205.0 mV at code 0 to 197.0 mV at code 25, the highest code of CI's samples there, and 188.9 mV at code 31, so VG sits 3.0 and 11.1 mV above the replica's gate less 200 mV. The steps at slow_cold are 7.91 to 8.71 mV, monotonic, and the top tap is at 0.258 V (``signoff sim signoff/downmixer.toml dactransfer --corner slow_cold``, extracted core). The level-shift case in ``signoff/pending`` now gives these figures. The records of the DAC transfer and the chip bench at the three corners were not made again.
- The planted fault on the buffer's Miller capacitor still fails ``dac_phase_margin``, at 35.2 deg at tt and 3.2 deg at fast_hot, and passes at slow_cold with 45.4 deg (``signoff sim signoff/downmixer.toml dacloop`` with the patch applied by hand).

LO frequency and power
----------------------

The chip rig takes the LO's frequency and power as parameters (``lo_ghz``, default 59, and ``lo_dbm``, default 0), and the RF source of the chip and isolation decks sits at ``rf_ghz``, one IF above the LO. The chip command writes its three levels (``lo_ghz``, ``lo_dbm`` and ``rf_dbm``) at the end of the deck it generates, so its options now reach the circuit and not only the post script. The post script's LO, second harmonic and RF reflection follow ``--lo-ghz``. At the defaults the generated deck differs from the one before only in those lines, in the two sources written as expressions of the parameters and in the timing lines of the new window, which it does not use. The chip bench was run at tt on 5fc79b7, before the change, and again with it.

.. list-table:: Chip bench at tt before and after, extracted core (``signoff sim signoff/downmixer.toml chip --corner tt --samples 0``)
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Code
     - 15
     - 15
   * - Conversion gain (``gain_db``), dB
     - 2.6008
     - 2.6007
   * - IF settling (``if_settle_db``), dB
     - -0.0091
     - -0.0094
   * - Q1's peak VCE, V
     - 1.22204
     - 1.22204
   * - Q1's least VCB, V
     - -0.12233
     - -0.12232
   * - Supply power, mW
     - 19.4117
     - 19.4117
   * - LO to RF isolation, dB
     - 49.1353
     - 49.1353
   * - LO at the IF port, dBm
     - -56.8386
     - -56.8386
   * - LO second harmonic at the RF port, dBm
     - -52.7343
     - -52.7343
   * - RF return loss, dB
     - 17.9831
     - 17.9831
   * - Time points
     - 49,732
     - 49,735

Each deck, run again by itself, repeats its own figures to the last digit, so the small differences come from the deck's text. ngspice reads ``59G`` and ``60G`` one unit in the last place (7.6 uHz) below the exact values that the expressions give. That moves three of the 49,732 time points after the LO start and the figures by at most 0.0003 dB, while the search before the LO is identical.

The two records run one deck, ``benches/losweep.sp``, under two bench names in ``records/records.toml``, so that each sweep runs alone. A ``--at`` given to a bench also applies to the points of its other rows, so one bench with both rows would run every combination. The deck sets the code by the operating-point search of the isolation samples instead of the product's search and starts the LO and RF 20 ps after the operating point. Its IF window is the chip bench's, 8 to 9 ns after the LO start, on the same 0.5 ps breakpoint grid from a nanosecond before. A run took 183 to 212 s of ngspice against 377 s for the chip bench at tt.

- Each corner's operating-point search lands on the code of the product's search (15, 23 and 7).
- At 59 GHz and 0 dBm both records read 2.573 dB at tt, 0.028 dB below the chip bench at the same code.
- The IF window differs from the nanosecond before it by -0.10 to +0.07 dB over both records (``if_settle_db``), against -0.009 dB in the chip bench at tt. The forced-code runs of the gain-code record show the same kind of movement.

.. list-table:: LO absolute maximum, 59 GHz, extracted core (``make record-lo-power``)
   :header-rows: 1

   * - Corner
     - Gate crest at 1.65 V, dBm
     - Q1's peak VCE at +6 dBm, V
     - Q1's VCB at -0.4 V, dBm
   * - tt
     - +3.04
     - 1.262
     - +3.3
   * - slow_cold
     - +2.84
     - 1.119
     - +1.3
   * - fast_hot
     - +3.47
     - 1.399
     - +5.4

The gate crest is the binding limit at every corner, so the datasheet gives +2.8 dBm (slow_cold). The levels are interpolated linearly between the record's points. The 1.65 V is the VGS rating of the thin-oxide NMOS in the SG13G2 Process Specification (Rev. 1.2, section 2.1). The VCB column is not a rating, but it shows that at slow_cold Q1 leaves the -0.4 V of the q1_vcb_min row with only 1.3 dB more LO than nominal. Above 0 dBm the gain rises by at most 0.25 dB, so nothing is gained by driving the LO harder.

Not done:

- The records were run at 59 GHz for power and at 0 dBm for frequency only, with no points between the 2 GHz steps and no mismatch samples.
- The LO at the IF port leaves its row's -45 dBm at the band's edges (55 GHz at fast_hot, 63 and 65 GHz at slow_cold). No circuit was changed for it.

IF input, IF bias and RF match, third pass
------------------------------------------

The noise bench now prints each device group's share of the output noise (``noise_GROUP_pct``), averaged over the eight frozen LO phases. ngspice gives every generator's contribution when the ``noise`` command has its points-per-summary argument, and ``scripts/noise_groups.py`` sums them by group. The extracted core's devices are grouped by their nets (the pair's channels are the nMOS on d1 or d2 with a gate on lop or lon, and Crf, the ties and the bleed are the devices on rfi), the other blocks by their instance names.

With the RF match of the second pass, at tt, the base-bias resistors set 41 % of the output noise, Rt 20 %, the IF pair 18 % and the mixer pair's channels 17 % (the second pass's noise deck rerun with the contributions printed, extracted core). The match, Crf, the ties, the loads and the bias generator set less than 2 % between them. Rt is 100 ohm in series with the IF at the drains, and at 60 GHz it also took RF from the drains, because the LO trap behind it grounds Cin near the LO.

- We replaced Rt by a 265 pH coil with its Q 10 loss. The drains then see about j100 ohm at 60 GHz. In the chip bench at tt the gain rose from 2.60 to 5.40 dB, and the noise bench's figure fell from 17.25 to 13.8 dB in a scratch copy of its deck.
- The core's port moved from about 12 - j28 to 34 - j45 ohm at 60 GHz, so the match of the second pass gave only 6.5 dB of return loss. We redrew it (below).
- With the coil alone the drains swung so far that the mixer pair compressed at -2.6 dBm of RF, and the chain's ICP1 fell to -6.5 dBm at tt (model bench, with 80 ohm of degeneration). The drains' IF pole also fell to about 2.5 GHz, because the coil no longer isolates Cin, the coupling capacitor and the pair's input from the drains, and the IF bandwidth at slow_cold fell to 2.65 GHz.
- 40 ohm of rppd after the coil and a halved Cin (40 fF, with its trap coil doubled to 187 pH) trade part of the gain back for compression and bandwidth.

.. list-table:: Attempts at the IF input, model bench at tt (``signoff sim signoff/downmixer.toml model --corner tt --samples 0`` on scratch copies, extracted core)
   :header-rows: 1

   * - IF input
     - Chain gain, dB
     - Chain ICP1 (model), dBm
     - Chain IF bandwidth (tones), GHz
   * - Coil only, Cin 80 fF, Cac 0.5 pF
     - 5.27
     - -6.52
     - 2.95
   * - Coil and 40 ohm
     - 3.69
     - -4.87
     - 3.13
   * - Coil, Cac 0.3 pF
     - 4.44
     - -5.77
     - 3.10
   * - Coil, Cin 40 fF with 189 pH
     - 5.15
     - -6.40
     - 3.22

Each ran with 80 ohm of degeneration an emitter and the IF bias all from the dVBE share (below). The built input has both the 40 ohm and the halved Cin, with the trap coil at 187 pH for 58.3 GHz.

IF bias
^^^^^^^

From a current fixed by IREF the IF amplifier's gain fell 1.2 dB from -20 to 85 C at tt (6.12, 5.58 and 4.92 dB, ``signoff sim signoff/downmixer.toml ifamp --corner tt --samples 0 --at temp=-20,27,85`` before the change), because the pair's gm falls as VT rises while its loads and degeneration are rppd. The drop reference's diodes of branch A carry exactly dVBE/R0, a current that rises with absolute temperature and falls with the rppd corner, so a copy of it holds gm times an rppd. With iif all from that share the same runs gave 6.04, 6.00 and 5.89 dB, and the chip bench at tt gave 5.44, 5.26 and 4.75 dB at -20, 27 and 85 C, where the remaining fall comes from the LO drive (gate crest 1.39, 1.30 and 1.20 V).

A review of that version (rows 48 to 56 of the design review) found it short of current and slow at the cold corners, and scattered in mismatch: 7.1 mA in the pair at slow_cold, 1.6 us to settle within 1 % at slow_cold, and 9.4 % sigma of iif in 20 mismatch seeds at tt. Three fifths of iif now come from the dVBE share and two fifths from IREF. The copies are eight npn13G2 of four emitters on nodea into a 4-finger pMOS diode, mirrored to 82 fingers (300 uA at 27 C), beside 40 fingers on the IREF mirror (200 uA).

Thirty-two single-emitter copies carry the same current, but with them the chip bench at slow_cold took 1640 s of analysis for 59,217 points, against about 400 s at tt. In a scratch copy of that run stopped 1.5 ns after the LO start, ngspice's sparse factorisation took 192 of its 351 s. The same copy with eight copies of four emitters took 92 s and 12.5 s of factorisation, and with KLU 79 s, so the many parallel devices on two nodes slowed the pivoting. We kept the sparse solver of every other bench.

Loop currents dropped
^^^^^^^^^^^^^^^^^^^^^

With the match redrawn for the coil (176 pH series coil and the trap), the chip bench at tt read the IF settling figure at -0.0138 dB with the loop currents of the second pass and +0.0024 dB without them, with the gain, return loss and harmonic within 0.04 dB of each other (``signoff sim signoff/downmixer.toml chip --corner tt --samples 0`` on both versions, extracted core). The loop currents widen each coil's error tolerance outside the 0.5 ps grid, where the IF's slow settling is integrated, so they were removed. The run took 57,428 points without them against 48,626 with them (18 % more).

RF match, third pass
^^^^^^^^^^^^^^^^^^^^

With the coil at the IF input the core's port is about 28 - j36 ohm at 60 GHz (74 ohm in parallel with 46 fF), and it moves with the RF tone, from 40 - j26 ohm at 56.5 GHz to 23 - j27 ohm at 64 GHz, because the image returns through the drains' IF network. We took the port's impedance at every ifbw tone from the reflection at the pin (ifbw at slow_cold, ``rf_port.s1p``), removed the match of that run by calculation, and chose the series coil for the best worst-case return loss from 57 to 64 GHz with the trap kept at 65 pH and 28.4 fF. A shunt coil at the core no longer helps, so the match is a 153 pH series coil, the trap at the pin and a 10 kohm bleed at the core's side, because the node between the coil and Crf has no other DC path. The RF pin now reaches VSS at DC only through that bleed. A larger trap coil with a smaller capacitor widened the calculated band further (18.4 dB at 90 pH), but it also raised the trap's impedance at the cap_cmim corners, where the second LO harmonic would lose about 2 dB of its rejection.

Results
^^^^^^^

.. list-table:: Extracted core, ``signoff sim signoff/downmixer.toml chip ifbw model noise --corner tt,slow_cold,fast_hot --samples 0`` at dd6820f
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Conversion gain (chip), dB
     - 3.52
     - 3.12
     - 3.54
   * - RF return loss at 60 GHz (chip), dB
     - 24.4
     - 25.7
     - 23.4
   * - Worst return loss over the tones from 57 to 64 GHz (ifbw), dB
     - 17.7
     - 16.8
     - 17.9
   * - Second LO harmonic at the RF pin (chip), dBm
     - -52.9
     - -46.7
     - -47.9
   * - LO at the IF port (chip), dBm
     - -52.7
     - -47.8
     - -47.2
   * - IF bandwidth (ifbw), GHz
     - 3.70
     - 3.40
     - 3.92
   * - Input 1 dB compression (model), dBm
     - -4.42
     - -5.09
     - -3.49
   * - Model agreement, dB
     - -0.044
     - -0.047
     - -0.068
   * - SSB noise figure (noise), dB
     - 14.43
     - 13.38
     - 15.86
   * - Supply power (chip), mW
     - 19.44
     - 15.01
     - 24.81
   * - IF settling (chip), dB
     - 0.0003
     - 0.0028
     - 0.0009

The supply power at tt was 0.04 mW over the 19.4 mW of the second pass, so the IREF share of iif went from 40 to 38 fingers, and a 4 Mohm rhigh leak holds the dVBE mirror's diode while the reference is off, because without it ngspice found no operating point with IREF at zero at ss, bcs, -20 C, 1.08 V. The chip bench at tt then gave 19.28 mW and 3.49 dB of gain, and at ss, bcs, -20 C, 1.08 V it found its operating point and gave 4.31 dB (``signoff sim`` of ``signoff/downmixer.toml`` and ``crossings/crossings.toml``, chip, at 83a0bbe). A 1 Mohm leak had added about 0.3 mW at tt, because the two mirrors multiply its current about 400 times into the IF pair. The noise figure at fast_hot keeps only 0.14 dB of the stretch row.

.. list-table:: Noise by device group, % of the output noise at the trimmed VG (noise bench at dd6820f, extracted core)
   :header-rows: 1

   * - Group
     - tt, second pass
     - tt
     - slow_cold
     - fast_hot
   * - Base-bias resistors (2 kohm)
     - 41.3
     - 44.6
     - 39.3
     - 51.2
   * - Mixer pair channels
     - 17.2
     - 18.9
     - 19.9
     - 17.4
   * - IF pair
     - 18.2
     - 19.3
     - 21.8
     - 16.1
   * - IF input (Rt before, coil loss and 40 ohm now)
     - 20.1
     - 10.9
     - 12.6
     - 9.5
   * - IF degeneration
     - 1.3
     - 2.6
     - 3.0
     - 2.3
   * - IF loads
     - 0.8
     - 1.3
     - 1.5
     - 1.1
   * - Bias generator
     - 0.4
     - 0.9
     - 0.5
     - 1.0
   * - IF bias reference
     - 0.4
     - 0.6
     - 0.4
     - 0.7
   * - RF source (50 ohm, at the IF)
     - 0.0
     - 0.5
     - 0.6
     - 0.4
   * - Crf, ties and bleed
     - 0.2
     - 0.3
     - 0.2
     - 0.3
   * - RF match
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - Cin, its trap and the coupling capacitors
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - LO path, gate-bias DAC, trap behind the collectors, core's other devices
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - SSB noise figure, dB
     - 17.25
     - 14.43
     - 13.38
     - 15.86

Before the change the frozen gain at tt was 2.78 dB and the figure 17.25 dB. The base-bias resistors are now the largest group. In scratch copies of the noise deck at tt with Rt still in place, 4 kohm with the reference string scaled to match took the figure down by 1.0 dB and 8 kohm by 1.5 dB. We left them at 2 kohm, because their time constant sets how fast the bases recover from the drains' shift at the LO start, and the fast_hot figure was met without them.

Gain over the crossings
^^^^^^^^^^^^^^^^^^^^^^^

The gain spread across the ten corners of the crossings is still above its 1.5 dB goal. The chip bench at the seven crossings (``signoff sim crossings/crossings.toml chip --corner NAME --samples 0``, extracted core) and at the three corners gave:

.. list-table:: Conversion gain, dB
   :header-rows: 1

   * - Corner
     - Gain (commit of the run)
   * - tt
     - 3.52 (dd6820f), 3.49 (83a0bbe)
   * - slow_cold
     - 3.12 (dd6820f)
   * - fast_hot
     - 3.54 (dd6820f)
   * - ss, bcs, -20 C, 1.08 V
     - 4.31 (83a0bbe)
   * - ff, bcs, -20 C, 1.08 V
     - 4.21 (dd6820f with 38 IREF fingers)
   * - ff, -20 C, 1.32 V
     - 3.86 (dd6820f with 38 IREF fingers)
   * - tt, bcs
     - 4.07 (dd6820f)
   * - tt, wcs
     - 2.74 (dd6820f)
   * - ss, wcs, 85 C, 1.08 V
     - 1.74 (dd6820f with 38 IREF fingers)
   * - ff, wcs, 85 C, 1.08 V
     - 1.70 (dd6820f)

The spread is 2.6 dB, against 2.8 dB before the RF match (-0.54 dB at ff, wcs, 85 C, 1.08 V, in the crossings section above, to +2.26 dB at ff, -20 C, 1.32 V). The runs come from three commits of this pass, which differ only in the IF bias's IREF share and the leak on the dVBE mirror, and moved the gain at tt by 0.03 dB. The lowest crossings are the hot ones with wcs passives (ss or ff, 85 C, 1.08 V), where the gate swing is 0.50 V against 0.66 V at tt. The IF amplifier's own gain now moves only about 0.1 dB over temperature, so the rest comes from the LO path. Attempts:

1. The IF bias all from the dVBE share: the chip bench at tt moved 0.69 dB from -20 to 85 C, against about 2.1 dB before (gain 5.44, 5.26 and 4.75 dB, before the 40 ohm and the halved Cin).
2. Three fifths of the IF bias from the dVBE share, as built: spread 2.6 dB over the ten corners.
3. Half of the LO buffer's bias (ilo) from the dVBE share as well, on a scratch copy of the built circuit: gain 1.68 dB against 1.70 dB at ff, wcs, 85 C, 1.08 V and 3.52 dB against 3.54 dB at fast_hot, gate swing 0.51 V against 0.50 V. Q1's average current under the LO's drive hardly follows its quiescent bias, so it was not kept.

A flatter gain over the crossings needs more LO swing at the hot, wcs corners (the buffer's load or the balun's tuning), which this pass did not reach. It stays in ``signoff/pending``.

LO sweeps of the final design
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Both LO records were run again with the final design (``make record-lo-frequency`` and ``make record-lo-power``, extracted core, the power now in 3 dB steps from -6 to +6 dBm), and their figures replace those of the section on LO frequency and power above. The gate crest reaches 1.65 V at +2.94, +2.72 and +3.41 dBm at tt, slow_cold and fast_hot, so the LO's absolute maximum over the three corners is +2.7 dBm, and Q1's peak VCE reaches 1.4 V only at fast_hot near +5.0 dBm. With the halved Cin the IF pair's LO trap is narrower, and the LO at the IF port now meets -45 dBm at every corner only with the LO at 59 GHz: at 57 GHz fast_hot reads -42.4 dBm and at 61 GHz slow_cold -43.6 dBm. The gain at 59 GHz and 0 dBm in these records is within 0.03 dB of ``make record-chip``.

CI run of this pass
^^^^^^^^^^^^^^^^^^^

CI's script on a clean clone at fa67803, alone on the machine, ended SIGNOFF PASS on both configurations in 37 min 32 s and 198 CPU-minutes (user plus system), over the budget of 25 minutes and 180 CPU-minutes. Per bench (``scripts/bench_cost.py`` on the run's folders), against the run at 349e087:

.. list-table:: Seconds of each bench's runs in CI
   :header-rows: 1

   * - Bench
     - Runs
     - Total s at fa67803
     - Total s at 349e087
   * - downmixer spec/chip
     - 11
     - 2630
     - 1927
   * - downmixer spec/ifbw
     - 3
     - 2155
     - 1699
   * - downmixer spec/trim
     - 30
     - 2095
     - 972
   * - downmixer spec/model
     - 3
     - 1924
     - 1418
   * - downmixer faults/if_base_bias_long
     - 3
     - 1270
     - 1016
   * - downmixer spec/cmpoffset
     - 33
     - 937
     - 772
   * - downmixer spec/startup
     - 3
     - 786
     - 306
   * - downmixer spec/noise
     - 3
     - 546
     - 413

- The startup bench at slow_cold took about 610 s. A 30 us copy of that run took 111 s with ngspice's sparse solver, 87 s of it factorising, and 10 s with KLU, so the dVBE mirror of the IF bias still slows the factorisation at slow_cold, as the thirty-two copies did in the chip bench.
- signoff noted that the trim and startup benches found their operating point only by ngspice's transient fallback. The trim samples took 34 s each against 25 s.
- The chip, ifbw and model benches carry the removal of the loop currents (about 18 % more points) and the new input coils.
- The next step is a DC path for the dVBE mirror that lets the solver find its operating point directly, then the cost table again. Until then no bench is added to CI.

CI cost, third pass
-------------------

The slow runs of the last pass came from the order in which ngspice's sparse solver eliminates the matrix, not from the number of points. ngspice orders the matrix at the first iteration of the operating point and again at the first time point of a transient, from the values there, and keeps that order until a pivot fails. The chip, trim and start-up benches begin with IREF at zero, so the order is chosen with the drop reference and every mirror off. A copy of the start-up bench at slow_cold stopped after 30 us (IREF at 7.5 uA of its ramp) shows it:

.. list-table:: Start-up bench at slow_cold, first 30 us, sparse solver, one thread
   :header-rows: 1

   * - Netlist
     - Fill-ins
     - Analysis s
     - Factorisation s
   * - as at fa67803 (dVBE copies after branch B, self-heating on)
     - 42,828
     - 92.2
     - 74.1
   * - without the eight copies (operating point not the design's)
     - 3,172
     - 9.8
     - 1.2
   * - one copy of 32 emitters
     - 2,721
     - 7.5
     - 0.9
   * - two copies of 16, four copies of 8
     - 4,402 and 6,641
     - 12.1 and 15.4
     - 1.6 and 2.3
   * - eight copies, each beside its diode in the netlist
     - 2,406
     - 9.9
     - 1.1
   * - as at fa67803 with self-heating off in the reference's diodes
     - 12,279
     - 29.7
     - 9.3
   * - both, as built
     - 9,759
     - 19.3
     - 4.9
   * - as at fa67803 with ``pivrel=1e-1`` and ``1e-5`` (default 1e-3)
     - 2,649 and 7,716
     - 10.3 and 14.3
     - 1.1 and 2.7

The same netlists in a copy of the chip bench at slow_cold stopped at the LO start (the search alone, 1.2 us) gave 6,310 fill-ins and 163 s as at fa67803, 22,297 and 489 s with the copies beside their diodes alone, 3,568 and 178 s with self-heating off alone, and 2,805 and 159 s with both. The fill-in thus jumps with the order of the netlist's lines, and no single change was the best in both benches. One copy of 32 emitters would have been the most robust, but the kit draws each npn13G2 instance's area with a 10 % sigma whatever its Nx (``agauss(1, 0.1, 1)`` in its subcircuit), so one copy would scatter iif's dVBE share by about 10 % instead of about 5 %.

As built, each copy sits beside its diode in the netlist, as it will be drawn, and the eight copies have the kit's self-heating off (``selft=0``). Each dissipates at most about 2 uW, which the kit's thermal resistance of about 3.3 K/mW for four emitters makes less than 0.01 K. In the copies of the start-up and chip benches above this left 4,611 and 2,317 fill-ins (19.5 and 136 s, the latter on a loaded machine). The LO buffer's and the IF pair's transistors, and the drop reference's seventy-two diodes, keep their self-heating. Two first cuts turned it off in more devices, and each failed an operating point:

- Off in all eighty devices of the drop reference (b45ef8e), a ``signoff run`` of the downmixer configuration passed every bench that ran (the model bench did not, for a missing Python package on this machine) and took 5,329 s of ngspice without the model bench, against about 9,300 s for the same benches in CI at fa67803. In ``make crossings`` the DAC loop bench then found no operating point at ff, wcs, 85 C, 1.08 V: dynamic and true gmin stepping and source stepping all failed, with singular matrices at the internal collectors of the diodes. The same deck with self-heating on in the diodes converged and gave 65.20 deg.
- Off in the sixteen devices on nodea (180fdab), the DAC loop deck converged, but the offset bench's fast_hot sample 8 found no operating point in ``signoff run``, again with singular matrices at the internal collectors of branch A's diodes. With self-heating off in the copies alone that sample's deck converged (-0.27 mV).

The option ``pivrel`` was left at its default, because it changes every bench's pivoting and its effect was no more predictable (17,085 fill-ins in the start-up copy with the copies beside their diodes, self-heating on everywhere and ``pivrel=1e-1``). Starting the chip bench with IREF at its full value also gave a good order (2,680 fill-ins in the chip copy with the copies beside their diodes and self-heating on), but the chip and trim benches start the bias from zero, as at power-up, by the plan.

The kit draws the mismatch of the devices in the order of the netlist's instances, so moving the copies gave the reference's devices other draws at the same seeds, and the trim samples in CI end at other codes than before (below).

The record of the IF's settling was run again at b45ef8e (``make record-settling``, tt, extracted core, self-heating off in all of the reference's diodes) and not kept, because the design moved after it. It read the IF 0.022 dB below its value at 59 ns when the chip bench's window opens, 8 ns after the LO start, within 0.02 dB from 9 ns and within 0.01 dB from 25 ns, and Q1's mean current still rose from 4.66 mA at 8 ns to 4.70 mA at 59 ns. Before the LO trap ahead of the IF pair, the RF match and the IF input coil the same record read 0.007 dB at 8 ns. The chip bench's settling row compares the window with the nanosecond before it and holds, but its gain reads about 0.02 dB below the settled value at tt; the cause of the slow tail was not separated.

CI's script on a clean clone at 404064d (self-heating off in the copies alone), alone on the machine, ended SIGNOFF PASS on both configurations in 42 min 12 s and 190 CPU-minutes (user 188.7 plus system 1.4), still over the budget of 25 minutes and 180 CPU-minutes. Per bench (``scripts/bench_cost.py`` on the run's folders), total seconds at 404064d against fa67803: trim 2,537 (30 runs, median 25 s) against 2,095; chip 2,075 against 2,630; ifbw 1,809 against 2,155; model 1,689 against 1,924; the model fault 1,513 against 1,270; cmpoffset 1,006 against 937; noise 535 against 546; startup 266 against 786; all 11,834 s. The trim sample at slow_cold, seed 7, alone ran about 1,600 s (about 25 minutes of one core): its operating point needed ngspice's transient fallback, and its search ended at code 19 with every figure printed and met. Its cause was not found in this pass. The code range of the 30 trim samples is 12 to 18, 19 to 25 and 4 to 11 at tt, slow_cold and fast_hot, with every row met. The next step is that sample's deck, then the cost table again; until CI is back within its budget no bench is added.
