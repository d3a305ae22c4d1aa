Design notes
============

These notes keep what went wrong while the circuits were designed, with the cause and the fix. Figures come from schematic runs of the benches named with them. No layout has been extracted yet.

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
- Ctie between 150 and 250 fF, Crf between 0.5 and 1 pF and the pair's width between 12 and 30 um moved that figure by less than 0.5 dB, and the gate bias between 0.35 and 0.65 V by less than 0.4 dB. The conversion is set by the drain termination, not by these sizes.
