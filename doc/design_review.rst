Design review
=============

The plan was reviewed before any circuit was drawn. Each fault below was shown with a concrete failing case, and the plan was changed for it. No limit of the specification was eased. The fifth column names the run that covers the fault in this project, and the last gives what that run showed on the schematic. Those figures come from the ``signoff run`` in CI's script on a clean clone at commit b18ebfb, with the core extracted, except where a row names a block bench run with ``signoff sim``.

Severity is *blocking* (the circuit cannot work as planned), *serious* (a row fails at some corner or a budget does not close) or *minor* (a stretch row or a margin).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The balun primary went to VSS while the buffer coil fed Q1's collector from VDD. Two coils of a few ohm joined the rails, drawing about 80 mA and leaving no collector bias.
     - blocking
     - Cb (cap_cmim) couples Q1's collector to the balun primary, so no coil joins two DC levels.
     - ``chip`` prints ``power_mw`` from a transient with the LO on and Q1's collector levels (``q1_vce_peak``, ``q1_vcb_min``); ``lopath`` prints the collector swing.
     - Supply power 19.36 mW at tt, 15.92 mW at slow_cold and 22.40 mW at fast_hot with the LO on.
   * - 2
     - A 0 dBm LO matched into Q1's base drives it far past small signal at 59 GHz. The base-emitter junction rectifies and the average collector current rises to about 24 mA.
     - serious
     - The LO pin is terminated in 50 ohm of rppd and only about -15 dBm reaches the base through a small capacitor. Q1's current is budgeted from a large-signal run.
     - ``chip`` ``power_mw`` at 0 dBm LO; ``lopath`` prints the buffer's average current with the LO on.
     - The base takes about -10 dBm, because -15 dBm did not give 0.7 V at the gates. The LO buffer and its bias draw 5.2 mA with the LO on (``lopath``), inside the 7.5 mA budget.
   * - 3
     - The IF amplifier's compression was worked with -5 dBm taken as a peak voltage. The chain then compresses near -11 dBm input, below the -8 dBm limit.
     - blocking
     - 5 mA a side with emitter degeneration, peak and rms kept apart in every budget.
     - The model bench's ``icp1_dbm`` at every corner (row ``input_compression``); ``ifamp`` prints the IF amplifier's output compression at each corner.
     - The model's input 1 dB compression point is -1.88 dBm at tt, -3.05 dBm at slow_cold and -0.85 dBm at fast_hot, and the transistors' whole chain in the same bench compresses at -2.16, -2.97 and -0.64 dBm. In the model bench's fit the IF amplifier alone compresses at 0.22 to 0.27 V peak differential at its input.
   * - 4
     - An rppd tail under a VBE-referenced base left no headroom at 1.08 V and -20 C, and the IF pair saturated.
     - blocking
     - No tail resistor. Emitters are degenerated straight to VSS and each base is biased from a diode-connected npn13G2 at the same current density.
     - ``chip`` and ``ifamp`` print the IF pair's minimum VCE (``if_vce_min``) at slow_cold.
     - ``if_vce_min`` is 0.62 V at slow_cold, 0.72 V at tt and 0.84 V at fast_hot.
   * - 5
     - The replica at 40 uA and 3 kohm sat at the edge of saturation. One DAC step pushed it into saturation at the slow corner.
     - blocking
     - Replica of 2 mixer fingers at 200 uA against 600 ohm, its gate about 0.2 V above VG.
     - ``trim`` prints ``vov_minus_vds`` at the final code at every corner.
     - Two fingers needed about 1 V of gate for 600 ohm, so the replica has four fingers. ``vov_minus_vds`` is 0.20 to 0.23 V at tt, 0.18 to 0.21 V at slow_cold and 0.22 to 0.27 V at fast_hot in 10 samples each, taken from a copy of the replica in the bench.
   * - 6
     - The RF node between Crf and the tie capacitors had no DC path, so the operating point was singular.
     - blocking
     - Rbleed (rppd, about 4 kohm) from the RF node to VSS, in ``mixer_pair``.
     - ``chip`` prints ``rf_node_dc`` before the LO starts.
     - ``rf_node_dc`` is within 10 nV of VSS at every corner and the operating point converges.
   * - 7
     - Crossings need code 28 (slow, bcs, -20 C) and code 2 (fast, wcs, 85 C). Taps up to 0.33 V starved the buffer's pMOS pair at ss, -20 C, 1.08 V, and a search ending at a rail had no flag.
     - serious
     - Buffer gain 3.5 so that taps stay at or below 0.26 V, and a RANGE_ERR output.
     - ``dacloop`` at slow_cold; ``chip`` and ``trim`` print ``range_err``; the ``ctrl`` bench sets thresholds at both ends of the range; the crossing runs.
     - Phase margin 77.3 deg at slow_cold. ``range_err`` is set in 2 of 10 fast_hot trim samples and at ff, wcs, 85 C, 1.08 V (case 25). The ``ctrl`` bench finds range_err at both ends and never in between (0 of 1971 checks failed).
   * - 8
     - A collector swing beyond 0.4 V peak puts VCE near BVceo (1.4 V) at 1.32 V and forward-biases VCB at 1.08 V and -20 C.
     - serious
     - Low-impedance base bias, balun ratio about 1:2, collector swing held within 0.4 V peak.
     - ``chip`` prints ``q1_vce_peak`` and ``q1_vcb_min`` at every corner.
     - The collector's DC level is VDD, so a 0.4 V swing alone could not keep VCE under 1.4 V at 1.32 V. A 33 ohm feed resistor and a balun ratio near 1:3.5 were added. ``q1_vce_peak`` is 1.35 V at fast_hot and ``q1_vcb_min`` is -0.30 V at slow_cold, each now a row of our own (case 18).
   * - 9
     - A 0.5 ps step over the whole 1 us search gives 2 M points, about 17 minutes a run, and the search overlapped the LO start.
     - blocking
     - A coarse step during the search and a 0.5 ps breakpoint grid only from the LO start. The search takes 0.6 us, LO and RF start at 0.8 us.
     - ``chip`` prints its point count; the CPU time is kept in the design notes.
     - The chip bench takes 48 k points at tt on the extracted core. The search runs at a 100 ps step, and the 0.5 ps grid covers only the 1 ns IF window. The whole CI script took 19 min 6 s on 8 cores.
   * - 10
     - The trim error budget added bounded and random terms as a root sum of squares and closed at 15 %. Added correctly it was 20.5 % of 20 %.
     - serious
     - New replica operating point and a comparator pair sized for a 3 sigma offset of 3 mV, giving 18 %.
     - ``trim`` with 10 fixed-seed mismatch samples at each corner.
     - Met with the preamplified comparator: -1.9 to 3.5 % at tt, 7.2 to 14.2 % at slow_cold and -13.2 to -0.5 % at fast_hot (cases 22 and 23). The first comparator had 3 of 10 samples outside at slow_cold and 2 at fast_hot.
   * - 11
     - There was no gain-spread budget. At a fixed current the IF pair's gm alone moves 2.6 dB from -20 C to 85 C.
     - serious
     - Emitter degeneration and resistor ratios hold the spread to about 1.3 dB of a 2.3 dB budget.
     - The ``gain_spread_db`` goal over the three per-corner gain rows.
     - Gain 1.58 dB at tt, 1.86 dB at slow_cold and 0.75 dB at fast_hot, a spread of 1.11 dB, with the core extracted.
   * - 12
     - A 200 ohm resistor in each drain's IF path sets the SSB noise figure near 20 dB on its own.
     - minor
     - Rt of about 20 ohm with a shunt capacitor of at most 0.5 pF.
     - The ``noise`` bench.
     - Rt was raised to 100 ohm to keep the drains open at 60 GHz. The estimate, now taken at the code that the search finds, is 17.8 dB at tt, 16.6 dB at slow_cold and 19.4 dB at fast_hot (stretch limit 16 dB). On the schematic core it had risen to 16.8 dB at tt with the wire loads, the LO trap and the smaller Cin and coupling capacitors.

Second round, after the first circuit was simulated
----------------------------------------------------

One reviewer read the requirements, the revised plan and the circuits as built, and worked these cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 13
     - The taps, the VG offset and the level shift were rppd drops from fixed currents, so the replica gate followed the rppd corner. Hand analysis put the target at code 36 at ss, bcs, -20 C, 1.08 V and below code 0 at ff, wcs, 85 C.
     - serious
     - The string and level-shift currents come from the drop reference ``bias_ref`` (dVBE over R0 plus VBE over R1, both matched rppd), so every drop is free of the rppd corner and nearly flat in temperature. Kit runs later showed the hand figures were too wide (see case 21).
     - ``dactransfer`` at every corner and crossing (``needed_code``); ``trim`` at the crossings (``make crossings``).
     - Landing codes 6 to 14 at tt, 13 to 20 at slow_cold and 0 to 6 at fast_hot in 10 samples each (``trim``, CI run). At the crossings the nominal search ends between code 1 and 25, except at ff, wcs, 85 C, 1.08 V, where it ends at code 0 with range_err, and 3 of 10 fast_hot samples end at code 0, 2 of them with range_err after the extra strobe. Listed in ``signoff/pending``.
   * - 14
     - The first strobe came before the bias had settled from zero IREF: the L = 4 um trim mirrors carried about 4000 um2 of gate on pgatea, and an LO start at 0.8 us left no room after the search.
     - serious
     - Trim mirrors of 5u/2u fingers, reset released at 300 ns, LO and RF from 1.2 us (``t_rf`` in ``benches/timing.inc``, read by the decks and the post scripts).
     - ``powerup`` at every corner prints when each node last left its band; ``trim`` and ``chip`` start from zero IREF.
     - The slowest node settles 255 ns after power-up at slow_cold (``powerup``), the first strobe comes at 391 ns, the search ends at 0.89 us and the LO starts at 1.2 us.
   * - 15
     - The IF amplifier has no tail, so it compresses by a bias shift that a DC transfer about the quiescent point never shows.
     - serious
     - The model's compression is to be fitted to a 1 GHz transient amplitude sweep.
     - The model bench fits the IF amplifier's Rapp stage to a 1 GHz transient amplitude sweep with its coupling and bias network, and prints ``icp1_dbm`` from an RF sweep of the model.
     - The chain's own 1 dB point from the same bench lies within 0.3 dB of the model's at every corner (-2.16 against -1.88 dBm at tt).
   * - 16
     - The balun secondary resonates the gates with Q 10, so a few femtofarads of wire or extracted capacitance a gate detune it and cut the gate swing.
     - serious
     - Retuned twice: for the wire loads (131 pH a half) and for the extracted core (111 pH a half, primary 14.3 pH).
     - ``chip`` prints both gate swings at every corner; ``lopath``.
     - Gate swing 0.67 and 0.69 V at tt, 0.67 and 0.68 V at slow_cold, 0.64 and 0.66 V at fast_hot (``chip``, CI run, extracted core).
   * - 17
     - Code 0 is never strobed, so a part whose right code is 0 and one already below the reference at code 0 give the same answers and both set range_err.
     - minor
     - One more strobe at code 0 when the search ends there.
     - The ``ctrl`` bench with thresholds at codes 0, 1, 15, 16, 30 and 31 and a comparator offset of either sign; ``trim`` at fast_hot.
     - No check of the ``ctrl`` bench fails. In the fast_hot trim samples three searches end at code 0, and the extra strobe clears RANGE_ERR for one of them.
   * - 18
     - Q1's collector sits near VDD, so with a 0.4 V swing its VCE reaches about 1.7 V at 1.32 V, above BVceo, and no row held it.
     - serious
     - The coil is fed through a bypassed 33 ohm rppd and the balun ratio was raised, so the collector swings about 0.2 V. Rows of our own hold Q1's peak VCE to 1.4 V and its least VCB to -0.4 V at every corner.
     - ``chip`` rows ``q1_vce_peak`` and ``q1_vcb_min``; ``lopath`` at the crossings.
     - Q1's peak VCE is 1.35 V at fast_hot and its least VCB -0.30 V at slow_cold (``chip``, CI run, extracted core). At the crossings the tightest are 1.335 V (ff, -20 C, 1.32 V) and -0.354 V (ss, bcs, -20 C, 1.08 V).
   * - 19
     - Rt of 20 ohm into a 0.5 pF Cin loads each drain with about 20 ohm at 60 GHz, so the drains see a small share of the RF and about 10 dB of conversion is lost.
     - serious
     - Rt is 100 ohm into a shunt of 80 fF, which leaves each drain nearly open at 60 GHz.
     - ``mixpair`` with the first plan's filter and with the built one.
     - -41.28 dBm of IF with 20 ohm into 0.5 pF against -32.54 dBm with the built filter (``mixpair``, tt, schematic), 8.7 dB.

Review of the changed trim path
-------------------------------

The trim path was redesigned, and its plan was given to a reviewer with no part in it before anything was simulated. The plan put a continuous-time preamplifier ahead of a small StrongARM and made the drops a fraction of a VBE over a matched rppd. The reviewer ran single kit devices for its numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 20
     - A single-stage pMOS-input amplifier at 0.2 V cannot reach the pass gate, which must sit near 0.83 V at ff, 85 C, 1.32 V, so the loop rails and the currents run several times high.
     - blocking
     - The VBE fraction was dropped. The built reference has nMOS inputs at VBE, with 0.19 V of output headroom at slow_cold.
     - ``powerup`` prints the pass gate and the amplifier's output headroom at every corner.
     - 0.185 V at slow_cold, 0.56 V at fast_hot (``powerup``, schematic).
   * - 21
     - The replica's required gate is nearly flat in temperature (0.881 V at ss, bcs, -20 C against 0.723 V at ff, wcs, 85 C) while VBE falls 1.3 mV/K, so drops that follow VBE widen the span instead of narrowing it, and a part trimmed cold drifts by up to +46 % when hot.
     - serious
     - Drops flat in temperature (dVBE plus VBE, R1/R0 = 4.8) instead of a VBE fraction.
     - ``replica_gate`` and ``dactransfer`` at every corner and crossing.
     - The replica gate at code 0 is 0.726 V at slow_cold and 0.713 V at fast_hot (``dactransfer``). A trim at one temperature followed by a run at another was not simulated.
   * - 22
     - A preamplifier of 20 to 30 um2 at 20 uA into 0.3 V of rppd has a gain of only 2.7 to 4.7, so the StrongARM's offset is barely divided.
     - serious
     - Not cured. The preamplifier stays at a gain of about 3 to 5, and the StrongARM's reset is released after its tail turns on.
     - ``trim`` counts wrong answers beyond 3 mV and beyond 10 mV in every mismatch sample.
     - No answer went against more than 10 mV in the 30 samples. At fast_hot 9 of the 10 samples answered "below" at least once with the replica above the reference, by 0.9 to 8.5 mV, and 7 such answers in 6 samples lay beyond 3 mV; no fast_hot answer went the other way. At tt and slow_cold the largest such difference was 1.7 mV (``trim``, CI run, extracted core). The offset at fast_hot is therefore systematic, near +9 mV at most. The offset bench gives a sigma of 1.02 mV at tt and 0.97 mV at slow_cold, and 4 of 10 fast_hot samples flip outside its ramp (``cmpoffset``). Listed in ``signoff/pending``.
   * - 23
     - The reference spans 526 to 643 ohm over the corners, and centring it on 600 ohm without the half-step offset makes the quantisation one-sided.
     - serious
     - The reference is 579 ohm at tt, the centre of its spread scaled to 600 ohm, less half the largest step.
     - ``trim`` prints the reference resistance at the final code, and the error, in 10 samples at each corner.
     - Reference 578 to 591 ohm at tt, 629 to 643 ohm at slow_cold and 527 to 539 ohm at fast_hot at the final code. Replica error -1.9 to 3.5 %, 7.2 to 14.2 % and -13.2 to -0.5 % (``trim``, CI run).
   * - 24
     - Counting wrong answers only beyond 10 mV misses the strobes that set the last code, which see about 2 to 4 mV.
     - minor
     - ``trim`` prints both counts. The 10 mV count is a row of our own, and the 3 mV count is printed.
     - ``trim``, per strobe and per sample.
     - Both counts are printed per sample. The 10 mV count is 0 in all 30 samples.

The redesign then took a reference flat in temperature, which was a further change of the architecture, so a second reviewer examined the two new netlists as first written. Whether either had been simulated before its findings came back was not recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 25
     - The landing code left 0..31 at some crossings (about code 35 at ss, bcs, 85 C), because the short string segments, the DAC's supply-dependent string mirror and the level-shift mirror's headroom made the drops move.
     - blocking
     - R1/R0 was retuned and the string resized (25 uA, 4.57 kohm foot, about 7 mV a code). The string current still comes through the DAC's own pbias mirror.
     - ``dactransfer`` and ``trim`` at every crossing.
     - Nominal crossing codes 25 (ss, bcs, -20 C), 24 (ss, wcs, 85 C), 15 and 9 (tt with bcs and wcs), 5 and 1 (ff, cold), and 0 with range_err at ff, wcs, 85 C, 1.08 V (``make crossings``, extracted core). Still open in ``signoff/pending``.
   * - 26
     - The start-up let go once nodea reached an nMOS threshold, where both branches still sit on R1 alone. With a 1 mV amplifier offset and IREF ramped over 200 us at ss, bcs, -20 C, the reference stayed at 39 % of its current.
     - blocking
     - The start-up now watches a copy of the branch current and holds on until the branches carry three quarters of nominal.
     - ``startup`` (IREF ramped over 200 us) with a row of our own at every corner; a scratch copy with a 1 mV and a 3 mV offset source in the amplifier.
     - 19.4 uA at slow_cold, 20.7 uA at tt and 22.8 uA at fast_hot after the slow ramp (``startup``, CI run). In the scratch copy the old start-up held 10.5 uA with either offset, and the new one started with +-3 mV at four corners.
   * - 27
     - The preamplifier gain was still 3.1 to 4.8.
     - serious
     - As case 22.
     - As case 22.
     - As case 22.
   * - 28
     - The StrongARM pair drew its channel charge from x1 and x2 (down to -0.44 V), and the kick reached the sensor nodes by up to 92 mV at ff, 85 C.
     - serious
     - The reset switches let go about 0.2 ns after the tail turns on, and 0.2 pF on each preamplifier output absorbs the tail edge.
     - ``trim`` prints the lowest x1, x2, pa and pb during the search in every sample.
     - x1 and x2 stay above -0.045 V and the preamplifier outputs above 0.012 V during every search (``trim``, 30 samples, CI run, extracted core).

Third round, the second phase
-----------------------------

Every row of the specification was met with the core extracted when one reviewer read the specification, the whole plan with its second phase, the circuits as built, the README and the datasheet, and worked the cases below by hand from the netlists, the kit's corner files and its Liberty. The plan was changed for each. Cases 32 and 33 belong to the power-down and low-gain modes, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 29
     - A reference current taken straight off the drop reference's pass gate keeps the mirror error that the replica has: the branch pMOS drains sit at VBE and the reference near 0.12 V, so at about 12 %/V the current runs 7 to 9 % high. The drop reference's amplifier offset adds about 2 % at 3 sigma.
     - serious
     - The reference mirror's drain is lifted to VBE by an rppd drop and a wide nMOS diode in series, and the replica's sink and pMOS mirror are cascoded.
     - ``chip`` and ``trim`` print the replica and reference currents, their ratio and the drop at the final code; rows of our own ``chip_replica_current`` (within 1 % of 200 uA) and ``chip_reference_drop`` (within 3 % of nominal); ``trim`` with 10 samples at each corner and at the crossings.
     - Replica current 199.97, 198.74 and 201.28 uA, reference drop 116.83, 117.55 and 116.23 mV at tt, slow_cold and fast_hot (``chip``, CI run at 9521cc8, extracted core). The reference carries 19.38 to 19.56 branch currents and the replica 198.9 to 200.8 uA at the seven crossings of ``make crossings`` (``trim``, nominal, extracted core).
   * - 30
     - The series LO trap notches where its own L and C put it, so cap_cmim's corners move it to 63.2 GHz (bcs) and 57.2 GHz (wcs), and the LO reaches the IF port at -36.6 dBm at fast_hot.
     - serious
     - Cin returns to VSS through a Q 10 coil, a series trap at 58.3 GHz ahead of the pair that is still 80 fF at the IF, and the collector trap is recentred at 58.8 GHz.
     - Row of our own ``lo_at_if_port`` (at most -45 dBm at every corner) on ``chip``, the same row at the typical crossings with bcs and wcs passives in ``make crossings``; ``ifbw`` at every corner.
     - LO at the IF port -56.9, -52.2 and -51.6 dBm at tt, slow_cold and fast_hot and IF bandwidth 3.27, 3.02 and 3.50 GHz (``chip`` and ``ifbw``, CI run at 349e087, extracted core), -49.95 and -53.2 dBm at tt with bcs and wcs passives (``signoff sim crossings/crossings.toml chip``, extracted core).
   * - 31
     - Moving the IF window to let the IF settle costs about 5 k points and 16 CPU-seconds a nanosecond of LO in each of the 14 or more CI runs that share it, 25 to 80 minutes more CI.
     - serious
     - The slow node was found and cured at its node, and the window stays 8 ns after the LO start. The settling is a record made outside CI on one step limit.
     - ``make record-settling``; ``chip`` row of our own ``if_settling`` (two 1 ns windows on the same grid, within 0.02 dB); the chip bench's point count and CI's wall time.
     - The slow node is the IF pair's bases (about 2.2 ns); the 0.058 dB was mostly a change of step size. With 2 kohm base resistors ``if_settling`` is -0.0095, +0.0027 and -0.0079 dB (CI run at 9521cc8, extracted core), and the capped record puts the IF within 0.1 dB of final 3.4 ns after the LO start and within 0.007 dB at the window. The chip bench took 54,872 points at tt, and the CI script 31 min 1 s and 186 CPU-minutes at e9372ac (45 min 26 s and 269 CPU-minutes at 9521cc8 and 36 min 8 s and 226 CPU-minutes at f0ab2f6, the same work on a machine that ran slower).
   * - 32
     - A standby limit of 10 uA misses the controller's clock: its 16 flops at 50 MHz draw about 25 uA at 1.32 V by the fast Liberty, which d_cosim does not show.
     - serious
     - Gate the clock in power-down and after DONE, and add the flow's power report of the held state. Not built yet.
     - The ``standby`` bench and the flow's power report, with the modes.
     - Not built yet.
   * - 33
     - In a low-gain mode the off FET's drain swings about 0.31 V at +4 dBm of RF and conducts while its gate is above 0.19 V, so the mixer pair, not the IF amplifier, compresses.
     - serious
     - Sweep the pair alone to +8 dBm first, and reduce the RF at the drains if it limits. Not built yet.
     - The model bench in the low-gain mode, with the modes.
     - Not built yet.
   * - 34
     - With the reference drop made by the drop reference, the target is that drop over the replica's IREF-derived current, so an IREF 5 % high lands the replica 5 % low, and an IREF made on the chip from a bandgap over an rppd brings the rppd corner back.
     - serious
     - The datasheet asks for an IREF set by a precise resistor off chip and states the accuracy that the trim needs.
     - ``make record-trim-iref`` (the search at IREF 47.5, 50 and 52.5 uA at tt).
     - IREF 47.5, 50 and 52.5 uA give codes 14, 15 and 16 and replica errors +3.18, -0.37 and -3.78 % at tt (``make record-trim-iref``, ``doc/records/trim_iref.csv``, extracted core), about -0.7 % for every +1 % of IREF. The datasheet asks for IREF within 1 %.

Fourth round, quadrature version, CI budget and trim range
----------------------------------------------------------

The trim was within 10 % in every run measured when one reviewer read the specification, the whole plan with its sections on the trim range under mismatch, the CI budget and the quadrature version, and the design as built, and worked the cases below. The plan was changed for each. Cases 36, 38 and 39 belong to the quadrature version, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 35
     - An operating-point search in the isolation samples and the IF band runs saves only the search's third of each run, about 20 to 27 CPU-minutes, while the queued work (power-down wake, low-gain chain, three block configurations, the quadrature version) adds about 110, so CI would reach about 290 CPU-minutes, 2.4 hours on a 2-core machine.
     - serious
     - The design notes keep every CI bench's runs and seconds. The isolation samples read the RF port 3 to 4 ns after the LO start at a code set by five operating points, the noise and model benches take their code the same way, every search runs with a 1 ns step limit instead of 100 ps, and the offset bench bisects. The IF band bench keeps the product's search, because its bandwidth moved by 0.05 GHz with the step history alone.
     - The bench cost table in the design notes (``scripts/bench_cost.py``) and ``time bash .ci/run`` on a clean clone, recorded at every stop.
     - 22 min 42 s and 134 CPU-minutes at 5fa1196, and 23 min 10 s and 137 CPU-minutes at 349e087 with the LO trap ahead of the IF pair (both configurations SIGNOFF PASS each time), against 31 to 45 minutes and 186 to 269 CPU-minutes for the same rows before. About 43 CPU-minutes are left under 180 for the queued work. After the RF match, the IF input coil and the IF bias's dVBE share, CI took 37 min 32 s and 198 CPU-minutes at fa67803, most of the rise from the sparse solver's order at the cold operating point with IREF at zero; with self-heating off in the dVBE copies and each copy listed beside its diode it took 42 min 12 s and 190 CPU-minutes, still over the budget, with one trim sample (slow_cold, sample 7) taking about 1,600 s at 404064d (both configurations SIGNOFF PASS).
   * - 36
     - The quadrature hybrid's outputs see the single mixer's LO input (50 ohm of rppd with a 100 fF tap), about 27 - j22 to 39 - j15 ohm. Their equal reflections return from the isolated port into both outputs in the opposite sense and add 1.2 to 2.3 degrees to the hybrid's 2.0.
     - serious
     - Resonate each tap branch with a Q 10 coil, simulate the hybrid with both real buffers at the rppd and cap_cmim corners, and raise the LO pin level of the quadrature macro if a path's gate swing falls short. Not built yet.
     - The lopath bench of the quadrature macro with both buffers at every corner. Belongs to the quadrature version.
     - Not built yet.
   * - 37
     - With the DAC's scatter cut to 5 mV the code sigma is still about 1.5 codes, and nominal codes of 4 and 25 at the extreme crossings plus and minus four sigma need 33 codes of 32. The measured code sigma (2.7 to 2.9 codes, about 20 mV at VG) is also more than the 9 mV that the parts need and the 12 mV of DAC scatter add to, so about 12 mV of sigma has no named source.
     - serious
     - Find every term of the code's spread from one group's mismatch at a time and cut the largest, then size the step from the range, (nominal span + 8 sigma) / 31. Built: the unnamed term was the drop reference's branch current, which moves both the VG that the part needs and the DAC's VG at a fixed code the same way; the buffer's load was lengthened, which took the DAC's own scatter at code 16 from 7.5 to 2.9 mV sigma, and the step went to 8.56 mV.
     - Trim bench copies with one group's mismatch at a time (``make mismatch-groups``); a row of our own ``trim_code_margin`` (codes 2 to 29 in the 10 samples at every corner); the nominal code at each crossing in ``make crossings``.
     - The terms are tabled in the design notes (20 to 60 seeds at tt, extracted core). Code sigma 1.70 to 1.77 codes and codes 6 to 25 in the 30 samples of the design notes' code-range section, and codes 12 to 18, 19 to 25 and 4 to 11 at tt, slow_cold and fast_hot in CI's run at 404064d (``trim``, extracted core); ``trim_code_margin`` is met in both.
   * - 38
     - An image tone at LO - 1.5 GHz compared with the wanted tone at LO + 1 GHz puts the chain's gain slope between the two IFs into the ratio, so the rejection can read about 1 dB better than it is.
     - serious
     - Take each tone's rejection from its own I and Q outputs and name the IF beside each figure; test the script on synthetic I and Q of known imbalance in both sidebands. Not built yet.
     - The image post script's tests and the image bench. Belongs to the quadrature version.
     - Not built yet.
   * - 39
     - Two centre-tap bypasses on one VG double the VG filter to 32 ns, and bit 3's eight-code step still lags 0.35 code when the controller strobes 100 ns later.
     - serious
     - Keep the filter at 16 ns with half the bypass at each centre tap. Not built yet.
     - The whole-circuit bench of the quadrature macro with the product's search, with a row on VG's drift in the 10 ns before each strobe. Belongs to the quadrature version.
     - Not built yet.

Review of the RF match
----------------------

The RF match was reviewed against the specification, the architecture's sections on the matched RF port and the CI budget, the tool notes, ``rf_match``, the benches and scripts that use it and the design notes' two sections on it. The chip bench was run at tt (``signoff sim signoff/downmixer.toml chip --corner tt --samples 0``, extracted core) and gave the notes' figures again (17.98 dB of return loss, -52.7 dBm of second LO harmonic, 2.60 dB of gain, -0.0091 dB of settling). At the crossing ff, wcs, 85 C, 1.08 V (``signoff sim crossings/crossings.toml chip --corner ff_wcs_hot_low --samples 0``, extracted core) the return loss at 60 GHz is 14.70 dB, the lowest of any run, and the harmonic -49.6 dBm, so both rows of the match hold there. The other runs are scratch decks outside the repository, described in the rows, and short calculations on the match's element values.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 40
     - The loop currents are inert in op, .ac and .noise, but not in a transient's step control. Each raises the error that ngspice accepts on its coil at every step from trtol times reltol times the larger of the coil's current and chgtol/L (0.07 to 0.2 uA for the 0.1 to 0.3 mA of 60 and 118 GHz current in the coils, and never under 35, 51 and 108 nA for the shunt, series and trap coils) to 7 uA, 30 to 200 times more. A window that is not held on the 0.5 ps grid is then read with a few percent of those currents as step error.
     - minor
     - Read every RF figure on the 0.5 ps grid, or drop the loop currents in decks whose window has none (case 41). Run the chip bench once at tt with steps of at most 0.1 ps from the LO start, to show which settling figure is right (-0.0027 dB without the loops or -0.0091 dB with them).
     - A small deck of ``rf_match`` (an ideal 28.4 fF for cap_cmim) fed from 50 ohm at -30 dBm and 60 GHz into a core of 250 fF, a 4 kohm bleed and two 50 mS conductances switched by a 59 GHz LO into 400 fF and 60 ohm at each drain, with 0.4 mA of 118 GHz current at the pair's node. It runs 9 ns with steps of at most 1 ns, alone or with the 0.5 ps grid over the last 2 ns, trapezoidal and gear, with and without the loops, against a reference at 0.02 ps steps and reltol 1e-6.
     - Without the grid the loops put the 1 GHz IF 0.29 dB (trap) and 0.60 dB (gear) under the reference, and the 118 GHz tone at the pin 12.7 and 13.3 dB over it, against 0.04 and 0.05 dB and 2.0 and 4.8 dB without the loops. On the grid the IF agrees within 0.002 dB with and without them. The settling figure is -0.0007 and -0.0004 dB with trap and -0.0010 and -0.0079 dB with gear, against 0.0000 dB in the reference, Every deck built on ``mixer_rig.inc`` (chip, ifbw, isolation, the model's chain and tone decks) runs trapezoidal, because its ``.option method=trap`` follows the configuration's gear option and wins (the small deck's point count with both options equals that with trap alone). The chip bench's move at tt is therefore not explained by this deck.
   * - 41
     - The isolation samples read the LO and its harmonic at the RF port from 3.02 to 4.02 ns with no step grid (``tran 100p`` with ngspice's default step limit), so the figure of the ``lo_rf_isolation`` row carries the looser step control of case 40.
     - minor
     - Add the chip rig's 0.5 ps grid over the isolation window (about 2,000 points a sample), or drop the loop currents in that deck.
     - Scratch copies of the isolation deck at tt without mismatch, on the header and netlist of the chip run at tt, with and without the three loop sources, extracted core, read by ``scripts/chip_post.py --rf-port-only``.
     - LO-to-RF isolation is 49.50 dB with the loops (7,250 points) and 49.36 dB without them (9,716 points), and the harmonic in the same window reads -51.2 and -52.0 dBm. The 25 dB row holds by 24 dB either way. No reference run was made, so it is not known which is nearer.
   * - 42
     - The loops are inert only when the transient starts from an operating point. With ``uic`` each coil starts at zero current, and its 10 mA source drives the node capacitances at the core's pin instead.
     - minor
     - A test that fails any deck holding ``uic`` once ``rf_match`` is in its cells. No deck uses ``uic`` today.
     - ``rf_match`` alone with the kit's cap_cmim and the core's port as 12.9 ohm and 89.3 fF, with and without the loops: op with 1 V behind 50 ohm, .ac at 58 to 60 GHz, .noise at 1 and 60 GHz, and a 100 ps transient with ``uic``.
     - op, .ac and .noise agree to every printed digit. With ``uic`` the core's side of the match rings to 0.45 V peak at the start, against 0 V without the loops.
   * - 43
     - The trap notches at 117.1 GHz with typical cap_cmim, 123.3 GHz at bcs and 111.8 GHz at wcs. The ``lo2_at_rf`` row holds by 6.5 dB at the LO of 59 GHz, but an LO tuned from 56 to 63 GHz, for RF from 57 to 64 GHz at a 1 GHz IF, gets only 16.5 dB of attenuation at bcs and 56 GHz and 17.9 dB at wcs and 63 GHz. From the -24 dBm without the match that is about -40.5 and -42 dBm.
     - minor
     - The datasheet gives the harmonic at the 59 GHz LO and the LO range over which it stays under -40 dBm. If a tuned LO is wanted, the trap is widened with a lower L/C ratio.
     - A calculation of the match with the core's port as an 8 - j13 ohm source at 118 GHz (the design notes' figure), scaled as a series RC. At 59 GHz it gives 29.2, 23.3 and 22.9 dB of attenuation with typical, bcs and wcs capacitors, against 28.8, 23.0 and 22.5 dB from the chip bench runs at tt, fast_hot and slow_cold.
     - Attenuation at LO 56, 59 and 63 GHz: 22.8, 29.2 and 21.2 dB (typical), 16.5, 23.3 and 27.9 dB (bcs), 28.8, 22.9 and 17.9 dB (wcs). Not run in a bench.
   * - 44
     - Only 60 GHz is held by a row (``rf_return_loss``). The plan's band of 57 to 64 GHz is read by ``ifbw``, whose post script prints each tone's return loss as text and not as a figure, and which has no tone from 57.5 to 59.5 GHz, where the first cut's scratch deck read its lowest figure (14.1 dB at 58.5 GHz, slow_cold). A loss of match at the band's edge would pass CI.
     - minor
     - ``scripts/ifbw_post.py`` prints the worst return loss from 57 to 64 GHz as a figure, with a project row of at least 10 dB at every corner. A tone between 57.5 and 59.5 GHz needs an IF that no other tone or image uses, so a longer window or a second run.
     - Not run.
     - Not run. The design notes' ``ifbw`` runs read 14.6 dB at worst (57.5 GHz, slow_cold). The return loss at 60 GHz is lowest at the crossing ff, wcs, 85 C, 1.08 V (14.70 dB, chip bench above), whose band edges were not read.
   * - 45
     - The noise estimate takes the source's noise in the signal and image bands through the transient's conversion gain, which carries the match's loss. The match's own resistors appear only in the frozen-LO .noise at 1 GHz, where they sit behind the shunt coil at about 6.6 ohm. Their thermal noise at 60 and 58 GHz, which the pair converts like the source's, is left out, so the printed figure is optimistic.
     - minor
     - Add (L60 - 1) + (L58 - 1) to the noise factor in ``scripts/noise_figure.py``, with L the match's available loss from an .ac of ``rf_match`` at the corner, and say so beside the figure.
     - A calculation of the match's available loss from 50 ohm with the kit's cap_cmim corners.
     - The loss is 1.15 and 1.12 dB at 60 and 58 GHz (typical), 1.25 and 1.20 dB (wcs) and 1.08 and 1.06 dB (bcs). The design notes' figures rise from 17.25 to 17.30 dB at tt, 16.05 to 16.12 dB at slow_cold and 18.77 to 18.80 dB at fast_hot, so only 0.03 to 0.07 dB of the 1.2 dB fall comes from the omission.
   * - 46
     - The series and shunt coils join the RF pin to VSS at DC, through 12.66 ohm in the model, where Crf blocked DC before. The datasheet's pin table still calls the RF input AC coupled, so a source or LNA output with a DC level on it is loaded by the coils.
     - minor
     - The pin table gives the RF pin as DC-grounded through the match and asks for a series capacitor with any biased source. The coils' drawn widths must carry the ESD current that now flows through them, which is checked when the match is drawn.
     - The operating point of the ``rf_match`` deck of case 42 with 1 V behind 50 ohm at the pin.
     - 15.96 mA flows into the pin, and the core's side of the match sits at 0.119 V. ESD was not simulated.
   * - 47
     - The plan expected about 2 dB more gain, with 2.8 dB of mismatch loss recovered and 0.8 dB lost in two Q 10 elements. At tt the chip bench gains 0.97 dB. Against main's 3.56 dB return loss only 2.45 dB of mismatch loss is recovered, and the match has three lossy elements with 1.15 dB of available loss, which leaves about 0.3 dB with no named cause. The design notes give the match's loss as 1.4 to 1.7 dB from the first cut's gains, and several of their figures (the fitted port impedances, the scratch table at tt, the 58.5 GHz return loss) come from scratch decks that are not in the repository and cannot be run again.
     - minor
     - The design notes give the match's available loss with its calculation, apart from the change in the core's conversion when its port is matched, and either keep the port-impedance rig as a make target or mark its figures as not reproducible.
     - The available-loss calculation of case 45 and the chip bench at tt.
     - Available loss 1.11 dB at 57 GHz to 1.24 dB at 64 GHz (typical capacitors). Conversion gain 2.60 dB at tt against 1.63 dB in the design notes' run with the match shorted.

After this review the match was redrawn for a new IF input (see the next review), and the loop currents were removed, because the chip bench at tt read the IF settling figure at -0.0138 dB with them and +0.0024 dB without them on the redrawn match (case 40). The isolation samples therefore carry no loop currents (case 41), and no deck can start them with ``uic`` (case 42). The trap is unchanged (case 43). ``ifbw`` now prints the worst return loss over its tones from 57 to 64 GHz as ``rf_return_loss_band_db``, held by the project row ``rf_return_loss_band`` at every corner, and the tones still leave 57.5 to 59.5 GHz unread (case 44). The match has no coil to VSS any more, and the pin reaches VSS at DC only through the series coil and a 10 kohm bleed (case 46).

Review of the IF input and bias
-------------------------------

The IF input and bias were changed after the RF match's review: the 100 ohm Rt at each drain was replaced by a 265 pH coil, the IF pair's degeneration doubled to 80 ohm an emitter, iif was taken wholly from the drop reference's dVBE share through sixteen copies and a 131:2 mirror, and the match was redrawn. A reviewer with no part in the change read the specification, the plan's sections on the signal plan, the budgets, the second phase and the CI budget, and the change, and made three bench runs (the chip bench at ff, wcs, 85 C, 1.08 V from ``crossings/crossings.toml``, the model bench at slow_cold and the ifbw bench at tt, all extracted core) and scratch decks of bias_gen and if_amp as the ifamp bench wires them (DC, AC, power-up, 20 mismatch seeds at tt and slow_cold, compression copies, .noise, input admittance). The last column gives the figures of the circuit as built after the review, from ``signoff sim signoff/downmixer.toml chip ifbw model noise --corner tt,slow_cold,fast_hot --samples 0`` with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 22 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 48
     - The ifbw bench stopped at tt with "timestep too small" at xtop.xif.string3, 7.7 ns after the LO start, so neither IF bandwidth row had a value.
     - blocking
     - 40 ohm of rppd after each input coil and Cin halved (next rows), then ifbw at every corner.
     - ``ifbw`` at tt, slow_cold and fast_hot.
     - Every run ended. IF bandwidth 3.70, 3.40 and 3.92 GHz.
   * - 49
     - At slow_cold iif reached 93.4 % of its final value when the LO started, and took 1.64 us to settle within 1 %, against 0.26 us before, because 5.5 uA from the copies charged the gate of 133 pMOS fingers.
     - serious
     - Two fifths of iif from the IREF mirror, and eight copies of four emitters into a 4-finger diode (14.6 uA at 27 C) for the rest.
     - The chip bench's ``if_settling`` row at every corner. No bench reads iif's settling itself.
     - IF settling 0.0003, 0.0028 and 0.0009 dB. iif's settling time was not run again.
   * - 50
     - ICP1 at slow_cold was -7.46 dBm (model bench), 0.54 dB inside the specification's -8 dBm and short of the 2 dB margin, because iif all from the dVBE share left 7.1 mA in the pair at -20 C, and a part with iif 28 % low would fail.
     - serious
     - The 40 ohm after the input coil, which lowers the drains' swing, and two fifths of iif on IREF.
     - ``model`` at every corner.
     - ICP1 -4.42, -5.09 and -3.49 dBm. Not run with the bias at -3 sigma.
   * - 51
     - In 20 mismatch seeds iif had 9.4 % sigma at tt and 9.8 % at slow_cold, against 0.5 % before, and the IF gain 0.27 dB, because the copies carry the dVBE share and amplify the branch's mismatch about three times.
     - serious
     - Two fifths of iif on IREF, and the copies' pMOS diode at four fingers.
     - Not run again in mismatch.
     - Not run.
   * - 52
     - The IF bandwidth at slow_cold fell to 2.65 GHz (ifbw), because without Rt each drain carried Cin, the coupling capacitor and the pair's input, and the drains' IF pole fell to about 2.4 GHz.
     - serious
     - Cin halved to 40 fF with its trap coil doubled, and 40 ohm after the input coil.
     - ``ifbw`` at slow_cold.
     - 3.40 GHz.
   * - 53
     - The chip bench at ff, wcs, 85 C, 1.08 V took 54,464 points against 48,694 before.
     - minor
     - Count it in the CI cost table.
     - The bench cost table of the design notes, from the CI run.
     - See the CI cost table.
   * - 54
     - The model takes the IF amplifier as flat where its response rises up to 5 GHz, with a misfit of 0.18 dB at slow_cold, so the model's IF response runs about 0.3 GHz narrow.
     - minor
     - Kept, with the misfit printed as ``pole_out_fit_error_db``.
     - ``model`` at every corner.
     - Misfit 0.064, 0.032 and 0.118 dB. The model agrees with the chain within 0.07 dB at 1 GHz.
   * - 55
     - The mixpair bench still loaded the drains with 100 ohm, Cin and 2 kohm, the wire-load comments named an Rt lead, and the new coils had no ground capacitance.
     - minor
     - The mixpair stand-in now has the coil, 50 ohm and 40 fF, and the wire loads at the coil's ends carry half its ground capacitance each. The plan's signal plan is outside this repository.
     - ``tests/test_decks.py`` reads every deck.
     - Done. The mixpair bench was not run again.
   * - 56
     - The frozen-LO estimate leaves out the match's own loss, about 0.97 dB at 60 GHz by calculation, which would raise the noise figure at tt to about 13.1 dB.
     - minor
     - Say so beside the figure.
     - A calculation: the match's own noise adds 2(L - 1) to the noise factor, as in row 45.
     - With L of 0.97 dB that is about 0.08 dB at tt and 0.06 dB at fast_hot. Applying the loss to the whole noise factor, as this row did, counts it twice, because the conversion gain of the estimate already carries it. The datasheet gives the figure as an estimate without the match's own noise.
