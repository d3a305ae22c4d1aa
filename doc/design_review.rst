Design review
=============

The plan was reviewed before any circuit was drawn. Each fault below was shown with a concrete failing case, and the plan was changed for it. No limit of the specification was eased. The fifth column names the run that covers the fault in this project, and the last gives what that run showed on the schematic. Those figures come from the ``signoff run`` of this revision, except the ones of the ``lopath`` and ``ifamp`` block benches, which come from ``signoff sim`` at each corner. Runs marked *later* are not built yet and stand in ``signoff/pending``.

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
     - Supply power 19.7 mW at tt, 16.3 mW at slow_cold and 23.0 mW at fast_hot with the LO on.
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
     - *later*: the model bench's ``icp1_dbm`` at every corner. Now: ``ifamp`` prints the IF amplifier's output compression at each corner.
     - Not measured yet. The IF amplifier alone compresses at 0.19 to 0.25 V peak differential at its input (``ifamp``).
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
     - Two fingers needed about 1 V of gate for 600 ohm, so the replica has four fingers. ``vov_minus_vds`` is 0.20 V at tt and slow_cold and 0.25 V at fast_hot without mismatch, but falls to 0.06 V in one slow_cold mismatch sample with a wrong search.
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
     - ``dacloop`` at slow_cold; ``chip`` and ``trim`` print ``range_err``. *later*: the controller bench at both ends of the range, and the crossing runs.
     - ``range_err`` is 0 at every corner. Phase margin 76.3 deg at slow_cold. The controller bench and the crossings are not run yet.
   * - 8
     - A collector swing beyond 0.4 V peak puts VCE near BVceo (1.4 V) at 1.32 V and forward-biases VCB at 1.08 V and -20 C.
     - serious
     - Low-impedance base bias, balun ratio about 1:2, collector swing held within 0.4 V peak.
     - ``chip`` prints ``q1_vce_peak`` and ``q1_vcb_min`` at every corner.
     - The collector's DC level is VDD, so a 0.4 V swing alone could not keep VCE under 1.4 V at 1.32 V. A 33 ohm feed resistor and a balun ratio near 1:3.5 were added. ``q1_vce_peak`` is 1.31 V at fast_hot and ``q1_vcb_min`` is -0.28 V at slow_cold.
   * - 9
     - A 0.5 ps step over the whole 1 us search gives 2 M points, about 17 minutes a run, and the search overlapped the LO start.
     - blocking
     - A coarse step during the search and a 0.5 ps breakpoint grid only from the LO start. The search takes 0.6 us, LO and RF start at 0.8 us.
     - ``chip`` prints its point count; the CPU time is kept in the design notes.
     - The chip bench takes 62 k points and 3.3 CPU minutes at tt. The search runs at a 100 ps step, and the 0.5 ps grid covers only the 1 ns IF window.
   * - 10
     - The trim error budget added bounded and random terms as a root sum of squares and closed at 15 %. Added correctly it was 20.5 % of 20 %.
     - serious
     - New replica operating point and a comparator pair sized for a 3 sigma offset of 3 mV, giving 18 %.
     - ``trim`` with 10 fixed-seed mismatch samples at each corner.
     - Not met under mismatch: -4.4 to 12.1 % at tt, 3 of 10 samples outside at slow_cold and 2 at fast_hot. The comparator makes wrong decisions for differences of several mV.
   * - 11
     - There was no gain-spread budget. At a fixed current the IF pair's gm alone moves 2.6 dB from -20 C to 85 C.
     - serious
     - Emitter degeneration and resistor ratios hold the spread to about 1.3 dB of a 2.3 dB budget.
     - The ``gain_spread_db`` goal over the three per-corner gain rows.
     - Gain 3.04 dB at tt, 3.08 dB at slow_cold and 1.78 dB at fast_hot, a spread of 1.30 dB.
   * - 12
     - A 200 ohm resistor in each drain's IF path sets the SSB noise figure near 20 dB on its own.
     - minor
     - Rt of about 20 ohm with a shunt capacitor of at most 0.5 pF.
     - *later*: the ``noise`` bench.
     - Rt was raised to 100 ohm to keep the drains open at 60 GHz. The estimate is 15.4 dB at tt, 14.1 dB at slow_cold and 17.1 dB at fast_hot (stretch limit 16 dB).
