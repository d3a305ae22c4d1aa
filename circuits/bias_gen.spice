.subckt bias_gen iref irep irefr ishift idac istring iif ilo icmp vdd vss

* NMOS INPUT MIRROR
* The 4 kohm drop holds the amplifier sink near the input diode's own VDS, which removes
* most of the DIBL error between them.
XMN0 iref iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XMNA casna iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XMNB sinkb iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XRSB pgateb sinkb vss rppd w=0.5u l=7.4u

* COMPARATOR BIAS
XMNC icmp iref vss vss sg13_lv_nmos w=30u l=4u ng=3          ; 37.5 uA sunk from the preamplifier

* REPLICA SINK
* XMNA drains through a cascode into pgatea, and the cascode's gate sits on a stack of one XMN0
* finger under one cascode finger, so XMNA works at the input diode's own VDS. Fed through the
* old 4 kohm drop instead, it ran 4 % low at slow_cold and 7 % high at fast_hot. The stack's
* feed is 0.88 of nominal because the pgateb mirror runs high at the fast corners.
XMNAC pgatea vcn casna vss sg13_lv_nmos w=80u l=1u ng=4       ; W/L 20, small gate for the start
XPVCN vcn pgateb vdd vdd sg13_lv_pmos w=22u l=2u ng=4         ; 11 uA
XNVCN vcn vcn nstack vss sg13_lv_nmos w=20u l=1u
XNSTACK nstack nstack vss vss sg13_lv_nmos w=10u l=4u

* REPLICA MIRROR
* 10u/2u fingers at 5 uA each. Their lower VSG is what leaves the sink cascode its 0.15 V at
* 1.08 V and -20 C. L = 4 um put 4000 um2 of gate on pgatea and took 500 ns to settle.
XMPA casa pgatea vdd vdd sg13_lv_pmos w=100u l=2u ng=10
XMPREP casrep pgatea vdd vdd sg13_lv_pmos w=400u l=2u ng=40   ; 200 uA

* REPLICA CASCODES
* Both sides sit at about 0.2 V of VSD whatever the replica drain does
XMPAC pgatea pcas casa vdd sg13_lv_pmos w=50u l=1u ng=10
XMPREPC irep pcas casrep vdd sg13_lv_pmos w=200u l=1u ng=40
XPCAS pdiode pdiode vdd vdd sg13_lv_pmos w=25u l=2u           ; XMPA's density
XRCAS pdiode pcas vss rppd w=0.5u l=30u                       ; 0.2 V
XNCAS pcas iref vss vss sg13_lv_nmos w=10u l=4u               ; 12.5 uA

* REFERENCE CURRENT
* 39 fingers against the two of a drop reference branch. The drain must sit where the branch
* drains do, at VBE, to keep the ratio. A wide nMOS diode and an rppd in series lift it from the
* reference node by about 0.57 V, within 20 mV of VBE at every corner. A pMOS diode did as well
* at the corners but fell only 0.3 mV/K against VBE's 1.2 mV/K, and the ratio moved 0.5 % over
* temperature.
XMPREF casref pass vdd vdd sg13_lv_pmos w=195u l=2u ng=39     ; 19.5 branch currents
XRREFS casref refs vss rppd w=2u l=11u                        ; 0.3 V, scales with the drop
XMNREFD refs refs irefr vss sg13_lv_nmos w=400u l=2u ng=40    ; weak inversion, -0.55 mV/K

* DROP REFERENCE
XREF iref pgatea pass pass idac istring ishift ptat vdd vss bias_ref

* AMPLIFIER BIASES
* Shorter 10u/2u fingers at 5 uA stay close to weak inversion. At 1.08 V and -20 C
* iif has only 0.15 V across it and still delivers about 92 % of its nominal.
XMPB pgateb pgateb vdd vdd sg13_lv_pmos w=100u l=2u ng=10
XMPLO ilo pgateb vdd vdd sg13_lv_pmos w=400u l=2u ng=40       ; 200 uA

* IF AMPLIFIER BIAS
* Three fifths of iif come from the drop reference's dVBE share, dVBE/R0, which rises with absolute
* temperature and falls with the rppd corner, so that the IF pair's gm times its rppd loads and
* degeneration holds better over both. From IREF alone the IF gain fell 1.2 dB from -20 to 85 C.
* The other two fifths stay on IREF, because an iif all from dVBE/R0 left only 7.1 mA in the pair
* at slow_cold, scattered 9.4 % sigma in mismatch and took 1.6 us to settle within 1 % at slow_cold.
* The dVBE fingers run near 3.7 uA at 27 C, those on IREF at 5 uA.
XMPTD ptat ptat vdd vdd sg13_lv_pmos w=40u l=2u ng=4          ; 14.6 uA from the reference's copies
XMPIF iif ptat vdd vdd sg13_lv_pmos w=820u l=2u ng=82         ; 300 uA at 27 C
XMPIFB iif pgateb vdd vdd sg13_lv_pmos w=380u l=2u ng=38      ; 190 uA, with the supply power at tt in mind

* PTAT NODE LEAK
* About 4 Mohm of rhigh keeps the copies' diode slightly on while the reference is off. Without it
* ngspice found no operating point with IREF at zero at ss, bcs, -20 C and 1.08 V. It adds about
* 0.2 uA to the diode's 14.6 uA, which the two mirrors multiply into 0.08 mA of the IF pair's
* current; 1 Mohm added about 0.3 mW at tt.
XRPL ptat vss vss rhigh w=0.5u l=1240u

* WIRE LOADS
* 0.15 fF/um of Metal2 and Metal3 with fringe, from the floorplan routes
CWCMP icmp vss 23f                  ; 150 um to the core; the other routes between blocks are in vmix_top
CWPGA pgatea vss 9f                 ; 60 um along the trim mirror row
CWPGB pgateb vss 5f                 ; 30 um along the LO mirror row
CWPTAT ptat vss 12f                 ; 80 um along the IF mirror row
CWSINKB sinkb vss 3f                ; 20 um
CWCASNA casna vss 2f                ; 10 um
CWVCN vcn vss 5f                    ; 30 um to the sink cascode
CWNSTACK nstack vss 2f              ; 10 um
CWCASA casa vss 2f                  ; 10 um
CWCASREP casrep vss 5f              ; 30 um along the replica mirror
CWPCAS pcas vss 8f                  ; 50 um along the replica cascodes
CWPDIODE pdiode vss 2f              ; 10 um
CWPASS pass vss 24f                 ; 160 um along the reference mirror rows
CWCASREF casref vss 5f              ; 30 um along the reference mirror
CWREFS refs vss 2f                  ; 10 um
.ends bias_gen

.subckt bias_ref ngate pgate ampout pass idac istring ishift ptat vdd vss

* Two equal branches hold eight diodes and sixty-four diodes behind R0 at one voltage, so each
* carries dVBE/R0 plus VBE/R1, and every drop made from it on a matched rppd is independent of the
* rppd corner. The kit draws the area mismatch of each npn13G2 instance whatever its Nx, so only
* repeated instances average it. With one and eight devices the drop had a sigma of 2.4 to 3.3 %,
* with eight and sixty-four 1.2 to 1.4 % at tt, slow_cold and fast_hot.
* R1/R0 = 7.0 lets the drop fall about 0.018 %/K. Flat at 7.9, it left the code at ff, wcs, 85 C
* and 1.08 V at 2.6 and at ss, bcs, -20 C at 25.3, and the slight fall brings both a code inward.

* SELF-HEATING
* With the kit's self-heating on in all eighty devices, the order that ngspice's sparse solver chose
* at the operating point with IREF at zero left 2.4 to 43 k fill-ins at slow_cold, depending on the
* order of these lines, and made the chip's search and the start-up up to nine times slower. It is
* off (selft=0) in the eight dVBE copies, which leaves 2.3 to 4.6 k. Each copy dissipates at most
* 2 uW, which the kit's 3.3 K/mW for four emitters turns into under 0.01 K. Off in the diodes too, it
* gave singular matrices at their internal collectors, and operating points failed in the offset
* bench (fast_hot, sample 8) and the DAC loop bench (ff, wcs, 85 C, 1.08 V).

* DVBE SHARE
* The eight diodes of branch A carry exactly dVBE/R0, because R1 takes VBE/R1 of each branch alike.
* Eight copies of four emitters on nodea give four times that to the IF bias, each listed beside
* its diode as it will be drawn. Thirty-two single copies made the sparse factorisation fifteen
* times slower at slow_cold with the LO on, and one copy of 32 emitters would scatter by the kit's
* 10 % area sigma alone.

* BRANCHES
XPA nodea pass vdd vdd sg13_lv_pmos w=10u l=2u ng=2           ; 10 uA
XPB nodeb pass vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XQA1 nodea nodea vss vss npn13G2 Nx=1
XQC1 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA2 nodea nodea vss vss npn13G2 Nx=1
XQC2 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA3 nodea nodea vss vss npn13G2 Nx=1
XQC3 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA4 nodea nodea vss vss npn13G2 Nx=1
XQC4 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA5 nodea nodea vss vss npn13G2 Nx=1
XQC5 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA6 nodea nodea vss vss npn13G2 Nx=1
XQC6 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA7 nodea nodea vss vss npn13G2 Nx=1
XQC7 ptat nodea vss vss npn13G2 Nx=4 selft=0
XQA8 nodea nodea vss vss npn13G2 Nx=1
XQC8 ptat nodea vss vss npn13G2 Nx=4 selft=0
XR1A1 nodea r1a vss rppd w=0.5u l=97.9u
XR1A2 r1a vss vss rppd w=0.5u l=97.9u
XR0 nodeb emitb vss rppd w=0.5u l=28.17u               ; 14.7 kohm
XQB1 emitb emitb vss vss npn13G2 Nx=1
XQB2 emitb emitb vss vss npn13G2 Nx=1
XQB3 emitb emitb vss vss npn13G2 Nx=1
XQB4 emitb emitb vss vss npn13G2 Nx=1
XQB5 emitb emitb vss vss npn13G2 Nx=1
XQB6 emitb emitb vss vss npn13G2 Nx=1
XQB7 emitb emitb vss vss npn13G2 Nx=1
XQB8 emitb emitb vss vss npn13G2 Nx=1
XQB9 emitb emitb vss vss npn13G2 Nx=1
XQB10 emitb emitb vss vss npn13G2 Nx=1
XQB11 emitb emitb vss vss npn13G2 Nx=1
XQB12 emitb emitb vss vss npn13G2 Nx=1
XQB13 emitb emitb vss vss npn13G2 Nx=1
XQB14 emitb emitb vss vss npn13G2 Nx=1
XQB15 emitb emitb vss vss npn13G2 Nx=1
XQB16 emitb emitb vss vss npn13G2 Nx=1
XQB17 emitb emitb vss vss npn13G2 Nx=1
XQB18 emitb emitb vss vss npn13G2 Nx=1
XQB19 emitb emitb vss vss npn13G2 Nx=1
XQB20 emitb emitb vss vss npn13G2 Nx=1
XQB21 emitb emitb vss vss npn13G2 Nx=1
XQB22 emitb emitb vss vss npn13G2 Nx=1
XQB23 emitb emitb vss vss npn13G2 Nx=1
XQB24 emitb emitb vss vss npn13G2 Nx=1
XQB25 emitb emitb vss vss npn13G2 Nx=1
XQB26 emitb emitb vss vss npn13G2 Nx=1
XQB27 emitb emitb vss vss npn13G2 Nx=1
XQB28 emitb emitb vss vss npn13G2 Nx=1
XQB29 emitb emitb vss vss npn13G2 Nx=1
XQB30 emitb emitb vss vss npn13G2 Nx=1
XQB31 emitb emitb vss vss npn13G2 Nx=1
XQB32 emitb emitb vss vss npn13G2 Nx=1
XQB33 emitb emitb vss vss npn13G2 Nx=1
XQB34 emitb emitb vss vss npn13G2 Nx=1
XQB35 emitb emitb vss vss npn13G2 Nx=1
XQB36 emitb emitb vss vss npn13G2 Nx=1
XQB37 emitb emitb vss vss npn13G2 Nx=1
XQB38 emitb emitb vss vss npn13G2 Nx=1
XQB39 emitb emitb vss vss npn13G2 Nx=1
XQB40 emitb emitb vss vss npn13G2 Nx=1
XQB41 emitb emitb vss vss npn13G2 Nx=1
XQB42 emitb emitb vss vss npn13G2 Nx=1
XQB43 emitb emitb vss vss npn13G2 Nx=1
XQB44 emitb emitb vss vss npn13G2 Nx=1
XQB45 emitb emitb vss vss npn13G2 Nx=1
XQB46 emitb emitb vss vss npn13G2 Nx=1
XQB47 emitb emitb vss vss npn13G2 Nx=1
XQB48 emitb emitb vss vss npn13G2 Nx=1
XQB49 emitb emitb vss vss npn13G2 Nx=1
XQB50 emitb emitb vss vss npn13G2 Nx=1
XQB51 emitb emitb vss vss npn13G2 Nx=1
XQB52 emitb emitb vss vss npn13G2 Nx=1
XQB53 emitb emitb vss vss npn13G2 Nx=1
XQB54 emitb emitb vss vss npn13G2 Nx=1
XQB55 emitb emitb vss vss npn13G2 Nx=1
XQB56 emitb emitb vss vss npn13G2 Nx=1
XQB57 emitb emitb vss vss npn13G2 Nx=1
XQB58 emitb emitb vss vss npn13G2 Nx=1
XQB59 emitb emitb vss vss npn13G2 Nx=1
XQB60 emitb emitb vss vss npn13G2 Nx=1
XQB61 emitb emitb vss vss npn13G2 Nx=1
XQB62 emitb emitb vss vss npn13G2 Nx=1
XQB63 emitb emitb vss vss npn13G2 Nx=1
XQB64 emitb emitb vss vss npn13G2 Nx=1
XR1B1 nodeb r1b vss rppd w=0.5u l=97.9u
XR1B2 r1b vss vss rppd w=0.5u l=97.9u

* AMPLIFIER
* nMOS pair, because both inputs sit at VBE, at W/L = 1 so that the tail sits low enough for the
* pass gate at 1.08 V and -20 C. The mirror diode is on the nodeb side, so a rising
* nodeb lifts the pass gate and closes the loop through the higher-impedance branch. Every device
* is three fingers at 37.5 uA, because the reference current's 39 fingers tripled the gate on
* pass. At 12.5 uA the loop's unity gain fell to 2 MHz, and from power-up the comparator's
* inputs settled at 610 ns instead of 315 ns at slow_cold.
XMT otail ngate vss vss sg13_lv_nmos w=30u l=4u ng=3           ; 37.5 uA from IREF
XM1 odiode nodeb otail vss sg13_lv_nmos w=12u l=4u ng=3
XM2 ampout nodea otail vss sg13_lv_nmos w=12u l=4u ng=3
XM3 odiode odiode vdd vdd sg13_lv_pmos w=15u l=2u ng=3
XM4 ampout odiode vdd vdd sg13_lv_pmos w=15u l=2u ng=3

* START-UP
* The start-up watches the branch current itself, not nodea. A copy of the branch current sinks
* two thirds of it against a 5 uA pull-up from pgate, so XSU pulls the pass gate down until the
* branches carry three quarters of nominal. Released at a VBE on nodea, it let go where both nodes
* still sat on R1 alone, and a 1 mV amplifier offset then held the loop at 39 % of its current.
* XSU is a stack of two, because a single device leaked 180 nA into pass at fast_hot with sense
* at 0.11 V, and that lifted the branch current by 1.6 %.
XSP sense pgate vdd vdd sg13_lv_pmos w=10u l=2u               ; 5 uA, one replica mirror finger
XSC copy pass vdd vdd sg13_lv_pmos w=10u l=2u ng=2            ; branch current copy
XSD copy copy vss vss sg13_lv_nmos w=3u l=2u ng=3
XSS sense copy vss vss sg13_lv_nmos w=2u l=2u ng=2            ; two thirds of the copy
XSU pass sense sustack vss sg13_lv_nmos w=1u l=0.5u
XSUB sustack sense vss vss sg13_lv_nmos w=1u l=0.5u

* OUTPUTS
XPDAC idac pass vdd vdd sg13_lv_pmos w=25u l=2u ng=5          ; 25 uA, so that the string feed adds no gate to the pass node
XPSH ishift pass vdd vdd sg13_lv_pmos w=20u l=2u ng=4         ; 20 uA

* DAC STRING FEED
* The cascode holds the feed mirror's drain near nodea, so the mirror sees the branches' VSD and
* the string keeps 2.5 times the branch current at every corner. Its gate is a follower one VGS
* below nodea.
XPSTR feed pass vdd vdd sg13_lv_pmos w=25u l=2u ng=5          ; 25 uA
XPCAS istring casgate feed feed sg13_lv_pmos w=20u l=0.5u ng=4 ; well on its source, so that its VSG tracks the follower's VGS
XNFOL vdd nodea casgate vss sg13_lv_nmos w=1.5u l=1u          ; sized so that its VGS matches the cascode's VSG
XNSNK casgate ngate vss vss sg13_lv_nmos w=10u l=4u           ; 12.5 uA

* WIRE LOADS
CWNODEA nodea vss 8f                ; 50 um around the R1 meander and the eight diodes
CWNODEB nodeb vss 5f                ; 30 um around the R1 meander
CWEMITB emitb vss 12f               ; 80 um across the sixty-four emitters
CWODIODE odiode vss 3f              ; 20 um
CWSENSE sense vss 2f                ; 10 um
CWCOPY copy vss 2f                  ; 10 um
CWFEED feed vss 2f                  ; 10 um
CWCASGATE casgate vss 5f            ; 30 um from the follower to the cascode
CWSUSTACK sustack vss 1f            ; 5 um
.ends bias_ref
