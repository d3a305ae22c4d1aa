.subckt bias_dac b4 b3 b2 b1 b0 vg ibias istring vdd vss

* BUFFER AND BIAS
* The feedback leaves and re-enters the buffer on two pins, so that the loop bench can open it
XAMP sel fb fb vg ibias vdd vss dac_amp

* TAP STRING
* 5.6 kohm foot puts tap 0 near 140 mV and 137 ohm segments give 3.4 mV steps (8.6 mV at VG), so
* the top tap stays near 0.25 V. The step is sized from the range: the nominal gate spans about
* 147 mV at VG over the ten crossings, and the code's mismatch sigma of about 15 mV at VG needs four
* sigma of room at both ends. The string current comes from the drop reference, so every tap is a
* fixed fraction of its voltage whatever the rppd corner. The segments are wide because the
* contact heads follow neither the sheet corner nor its temperature coefficient; at 10 um they are
* 5 % of a step.
XRB t0 vss vss rppd w=2u l=42.93u
XRS0 t0 t1 vss rppd w=10u l=5.0u
XRS1 t1 t2 vss rppd w=10u l=5.0u
XRS2 t2 t3 vss rppd w=10u l=5.0u
XRS3 t3 t4 vss rppd w=10u l=5.0u
XRS4 t4 t5 vss rppd w=10u l=5.0u
XRS5 t5 t6 vss rppd w=10u l=5.0u
XRS6 t6 t7 vss rppd w=10u l=5.0u
XRS7 t7 t8 vss rppd w=10u l=5.0u
XRS8 t8 t9 vss rppd w=10u l=5.0u
XRS9 t9 t10 vss rppd w=10u l=5.0u
XRS10 t10 t11 vss rppd w=10u l=5.0u
XRS11 t11 t12 vss rppd w=10u l=5.0u
XRS12 t12 t13 vss rppd w=10u l=5.0u
XRS13 t13 t14 vss rppd w=10u l=5.0u
XRS14 t14 t15 vss rppd w=10u l=5.0u
XRS15 t15 t16 vss rppd w=10u l=5.0u
XRS16 t16 t17 vss rppd w=10u l=5.0u
XRS17 t17 t18 vss rppd w=10u l=5.0u
XRS18 t18 t19 vss rppd w=10u l=5.0u
XRS19 t19 t20 vss rppd w=10u l=5.0u
XRS20 t20 t21 vss rppd w=10u l=5.0u
XRS21 t21 t22 vss rppd w=10u l=5.0u
XRS22 t22 t23 vss rppd w=10u l=5.0u
XRS23 t23 t24 vss rppd w=10u l=5.0u
XRS24 t24 t25 vss rppd w=10u l=5.0u
XRS25 t25 t26 vss rppd w=10u l=5.0u
XRS26 t26 t27 vss rppd w=10u l=5.0u
XRS27 t27 t28 vss rppd w=10u l=5.0u
XRS28 t28 t29 vss rppd w=10u l=5.0u
XRS29 t29 t30 vss rppd w=10u l=5.0u
XRS30 t30 t31 vss rppd w=10u l=5.0u
XRT t31 istring vss rppd w=4u l=0.5u

* BIT INVERTERS
XIN0P b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN0N b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP0P b0p b0n vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP0N b0p b0n vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN1P b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN1N b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP1P b1p b1n vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP1N b1p b1n vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN2P b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN2N b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP2P b2p b2n vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP2N b2p b2n vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN3P b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN3N b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP3P b3p b3n vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP3N b3p b3n vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN4P b4n b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN4N b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP4P b4p b4n vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP4N b4p b4n vss vss sg13_lv_nmos w=0.5u l=0.13u

* SELECTION TREE
* nMOS switches alone, because every tap sits at or below 0.26 V where a pMOS would not conduct
XT0_0LN t0 b0n s0_0 vss sg13_lv_nmos w=1u l=0.13u
XT0_0HN t1 b0p s0_0 vss sg13_lv_nmos w=1u l=0.13u
XT0_1LN t2 b0n s0_1 vss sg13_lv_nmos w=1u l=0.13u
XT0_1HN t3 b0p s0_1 vss sg13_lv_nmos w=1u l=0.13u
XT0_2LN t4 b0n s0_2 vss sg13_lv_nmos w=1u l=0.13u
XT0_2HN t5 b0p s0_2 vss sg13_lv_nmos w=1u l=0.13u
XT0_3LN t6 b0n s0_3 vss sg13_lv_nmos w=1u l=0.13u
XT0_3HN t7 b0p s0_3 vss sg13_lv_nmos w=1u l=0.13u
XT0_4LN t8 b0n s0_4 vss sg13_lv_nmos w=1u l=0.13u
XT0_4HN t9 b0p s0_4 vss sg13_lv_nmos w=1u l=0.13u
XT0_5LN t10 b0n s0_5 vss sg13_lv_nmos w=1u l=0.13u
XT0_5HN t11 b0p s0_5 vss sg13_lv_nmos w=1u l=0.13u
XT0_6LN t12 b0n s0_6 vss sg13_lv_nmos w=1u l=0.13u
XT0_6HN t13 b0p s0_6 vss sg13_lv_nmos w=1u l=0.13u
XT0_7LN t14 b0n s0_7 vss sg13_lv_nmos w=1u l=0.13u
XT0_7HN t15 b0p s0_7 vss sg13_lv_nmos w=1u l=0.13u
XT0_8LN t16 b0n s0_8 vss sg13_lv_nmos w=1u l=0.13u
XT0_8HN t17 b0p s0_8 vss sg13_lv_nmos w=1u l=0.13u
XT0_9LN t18 b0n s0_9 vss sg13_lv_nmos w=1u l=0.13u
XT0_9HN t19 b0p s0_9 vss sg13_lv_nmos w=1u l=0.13u
XT0_10LN t20 b0n s0_10 vss sg13_lv_nmos w=1u l=0.13u
XT0_10HN t21 b0p s0_10 vss sg13_lv_nmos w=1u l=0.13u
XT0_11LN t22 b0n s0_11 vss sg13_lv_nmos w=1u l=0.13u
XT0_11HN t23 b0p s0_11 vss sg13_lv_nmos w=1u l=0.13u
XT0_12LN t24 b0n s0_12 vss sg13_lv_nmos w=1u l=0.13u
XT0_12HN t25 b0p s0_12 vss sg13_lv_nmos w=1u l=0.13u
XT0_13LN t26 b0n s0_13 vss sg13_lv_nmos w=1u l=0.13u
XT0_13HN t27 b0p s0_13 vss sg13_lv_nmos w=1u l=0.13u
XT0_14LN t28 b0n s0_14 vss sg13_lv_nmos w=1u l=0.13u
XT0_14HN t29 b0p s0_14 vss sg13_lv_nmos w=1u l=0.13u
XT0_15LN t30 b0n s0_15 vss sg13_lv_nmos w=1u l=0.13u
XT0_15HN t31 b0p s0_15 vss sg13_lv_nmos w=1u l=0.13u
XT1_0LN s0_0 b1n s1_0 vss sg13_lv_nmos w=1u l=0.13u
XT1_0HN s0_1 b1p s1_0 vss sg13_lv_nmos w=1u l=0.13u
XT1_1LN s0_2 b1n s1_1 vss sg13_lv_nmos w=1u l=0.13u
XT1_1HN s0_3 b1p s1_1 vss sg13_lv_nmos w=1u l=0.13u
XT1_2LN s0_4 b1n s1_2 vss sg13_lv_nmos w=1u l=0.13u
XT1_2HN s0_5 b1p s1_2 vss sg13_lv_nmos w=1u l=0.13u
XT1_3LN s0_6 b1n s1_3 vss sg13_lv_nmos w=1u l=0.13u
XT1_3HN s0_7 b1p s1_3 vss sg13_lv_nmos w=1u l=0.13u
XT1_4LN s0_8 b1n s1_4 vss sg13_lv_nmos w=1u l=0.13u
XT1_4HN s0_9 b1p s1_4 vss sg13_lv_nmos w=1u l=0.13u
XT1_5LN s0_10 b1n s1_5 vss sg13_lv_nmos w=1u l=0.13u
XT1_5HN s0_11 b1p s1_5 vss sg13_lv_nmos w=1u l=0.13u
XT1_6LN s0_12 b1n s1_6 vss sg13_lv_nmos w=1u l=0.13u
XT1_6HN s0_13 b1p s1_6 vss sg13_lv_nmos w=1u l=0.13u
XT1_7LN s0_14 b1n s1_7 vss sg13_lv_nmos w=1u l=0.13u
XT1_7HN s0_15 b1p s1_7 vss sg13_lv_nmos w=1u l=0.13u
XT2_0LN s1_0 b2n s2_0 vss sg13_lv_nmos w=1u l=0.13u
XT2_0HN s1_1 b2p s2_0 vss sg13_lv_nmos w=1u l=0.13u
XT2_1LN s1_2 b2n s2_1 vss sg13_lv_nmos w=1u l=0.13u
XT2_1HN s1_3 b2p s2_1 vss sg13_lv_nmos w=1u l=0.13u
XT2_2LN s1_4 b2n s2_2 vss sg13_lv_nmos w=1u l=0.13u
XT2_2HN s1_5 b2p s2_2 vss sg13_lv_nmos w=1u l=0.13u
XT2_3LN s1_6 b2n s2_3 vss sg13_lv_nmos w=1u l=0.13u
XT2_3HN s1_7 b2p s2_3 vss sg13_lv_nmos w=1u l=0.13u
XT3_0LN s2_0 b3n s3_0 vss sg13_lv_nmos w=1u l=0.13u
XT3_0HN s2_1 b3p s3_0 vss sg13_lv_nmos w=1u l=0.13u
XT3_1LN s2_2 b3n s3_1 vss sg13_lv_nmos w=1u l=0.13u
XT3_1HN s2_3 b3p s3_1 vss sg13_lv_nmos w=1u l=0.13u
XT4_0LN s3_0 b4n sel vss sg13_lv_nmos w=1u l=0.13u
XT4_0HN s3_1 b4p sel vss sg13_lv_nmos w=1u l=0.13u

* WIRE LOADS
* 0.15 fF/um of Metal2 and Metal3 with fringe, from the floorplan routes
CWB4P b4p vss 5f                    ; 30 um across the last tree level
CWB4N b4n vss 5f
CWB3P b3p vss 8f                    ; 50 um across the tree
CWB3N b3n vss 8f
CWB2P b2p vss 12f                   ; 80 um across the tree
CWB2N b2n vss 12f
CWB1P b1p vss 15f                   ; 100 um along the tree
CWB1N b1n vss 15f
CWB0P b0p vss 18f                   ; 120 um along the first tree level
CWB0N b0n vss 18f
CWSEL sel vss 5f                    ; 30 um from the tree to the buffer
CWISTRING istring vss 5f            ; 30 um from the pin to the string top
CWIBIAS ibias vss 15f               ; 100 um from the bias generator
CWVG vg vss 30f                     ; 200 um to the balun centre tap and the core
.ends bias_dac

.subckt dac_amp inp fbin fbout vg ibias vdd vss

* BIAS MIRRORS
* The 25 uA from ibias is doubled and turned around once, so the tail and second stage hang off one pMOS diode
XMN0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
XMN1 pbias ibias vss vss sg13_lv_nmos w=8u l=2u ng=4             ; 50 uA
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMPT tail pbias vdd vdd sg13_lv_pmos w=2u l=1u             ; 10 uA tail
XMPO out pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2        ; 50 uA output stage

* INPUT PAIR
* pMOS in weak inversion with the wells on the tail, since the taps sit below 0.26 V
XM1 x1 inp tail tail sg13_lv_pmos w=20u l=1u ng=4
XM2 x2 fbin tail tail sg13_lv_pmos w=20u l=1u ng=4
* The load is long because its input-referred offset falls with L alone. At 1u/1u it moved VG by
* 8.7 mV sigma at a fixed code, the largest of the DAC's own terms.
XM3 x2 x2 vss vss sg13_lv_nmos w=4u l=4u                   ; the diode sits on the feedback side, so the output stage inverts back
XM4 x1 x2 vss vss sg13_lv_nmos w=4u l=4u

* OUTPUT STAGE
XM5 out x1 vss vss sg13_lv_nmos w=10u l=1u ng=2            ; 47 to 55 uA with the level-shift current and the divider
XRZ x1 cz vss rppd w=1u l=4u                               ; 1.1 kohm, near 1/gm of XM5
XCC cz out cap_cmim w=14u l=14u                            ; 0.3 pF

* FEEDBACK DIVIDER
* 15 k over 10 k sets the gain of 2.5. At 3.5 the taps sat 45 mV lower, where the input pair ran
* short of drain headroom and its offset moved VG by up to 8 mV between corners. At 0.5 um wide the
* two moved VG by 2.6 mV sigma.
XRF1 out fbout vss rppd w=2u l=115.5u
XRF2 fbout vss vss rppd w=2u l=76.9u

* VG FILTER
* 5 kohm into the centre-tap bypass. The replica level-shift current returns through it and lifts VG 0.1 V above the buffer output.
XRV out vg vss rppd w=1u l=19.21u

* WIRE LOADS
CWOUT out vss 5f                    ; 30 um to the VG filter and divider
CWFB fbout vss 3f                   ; 20 um
CWPBIAS pbias vss 3f                ; 20 um between the tail and output sources
.ends dac_amp
