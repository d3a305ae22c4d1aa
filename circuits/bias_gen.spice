.subckt bias_gen iref irep irefr ishift idac istring iif ilo icmp vdd vss

* NMOS INPUT MIRROR
* The 4 kohm drops hold the sinks near the input diode's own VDS, which removes
* most of the DIBL error between them.
XMN0 iref iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XMNA sinka iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XMNB sinkb iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XRSA pgatea sinka vss rppd w=0.5u l=7.4u
XRSB pgateb sinkb vss rppd w=0.5u l=7.4u

* COMPARATOR BIAS
XMNC icmp iref vss vss sg13_lv_nmos w=30u l=4u ng=3          ; 37.5 uA sunk from the preamplifier

* TRIM MIRRORS
* 5u/2u fingers at 5 uA each, so ratios are finger counts. The replica and reference outputs
* are twins and meet the same drain voltage where the comparator flips, so the short channel
* costs nothing there. L = 4 um put 4000 um2 of gate on pgatea and took 500 ns to settle.
XMPA pgatea pgatea vdd vdd sg13_lv_pmos w=50u l=2u ng=10
XMPREP irep pgatea vdd vdd sg13_lv_pmos w=200u l=2u ng=40     ; 200 uA
XMPREF irefr pgatea vdd vdd sg13_lv_pmos w=200u l=2u ng=40    ; 200 uA

* DROP REFERENCE
XREF iref pgatea pass pass idac istring ishift vdd vss bias_ref

* AMPLIFIER BIASES
* Shorter 10u/2u fingers at 5 uA stay close to weak inversion. At 1.08 V and -20 C
* iif has only 0.15 V across it and still delivers about 92 % of its nominal.
XMPB pgateb pgateb vdd vdd sg13_lv_pmos w=100u l=2u ng=10
XMPIF iif pgateb vdd vdd sg13_lv_pmos w=1000u l=2u ng=100     ; 500 uA
XMPLO ilo pgateb vdd vdd sg13_lv_pmos w=400u l=2u ng=40       ; 200 uA

* WIRE LOADS
* 0.15 fF/um of Metal2 and Metal3 with fringe, from the floorplan routes
CWCMP icmp vss 23f                  ; 150 um to the core; the other routes between blocks are in vmix_top
CWPGA pgatea vss 9f                 ; 60 um along the trim mirror row
CWPGB pgateb vss 12f                ; 80 um along the amplifier mirror row
CWSINKA sinka vss 3f                ; 20 um
CWSINKB sinkb vss 3f                ; 20 um
CWPASS pass vss 6f                  ; 40 um along the reference mirror row
.ends bias_gen

.subckt bias_ref ngate pgate ampout pass idac istring ishift vdd vss

* Two equal branches hold a diode and an eight-emitter diode behind R0 at one voltage, so each
* carries dVBE/R0 plus VBE/R1. R1/R0 = 4.8 lets the drops fall slightly with temperature, as the
* replica's required gate does (7.2 made them rise 0.05 %/K), and every drop made from it on a
* matched rppd is independent of the rppd corner.

* BRANCHES
XPA nodea pass vdd vdd sg13_lv_pmos w=10u l=2u ng=2           ; 10 uA
XPB nodeb pass vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XQA nodea nodea vss vss npn13G2 Nx=1
XR1A1 nodea r1a vss rppd w=0.5u l=90.1u
XR1A2 r1a vss vss rppd w=0.5u l=90.1u
XR0 nodeb emitb vss rppd w=0.5u l=37.7u                ; 19.3 kohm
XQB1 emitb emitb vss vss npn13G2 Nx=1
XQB2 emitb emitb vss vss npn13G2 Nx=1
XQB3 emitb emitb vss vss npn13G2 Nx=1
XQB4 emitb emitb vss vss npn13G2 Nx=1
XQB5 emitb emitb vss vss npn13G2 Nx=1
XQB6 emitb emitb vss vss npn13G2 Nx=1
XQB7 emitb emitb vss vss npn13G2 Nx=1
XQB8 emitb emitb vss vss npn13G2 Nx=1
XR1B1 nodeb r1b vss rppd w=0.5u l=90.1u
XR1B2 r1b vss vss rppd w=0.5u l=90.1u

* AMPLIFIER
* nMOS pair, because both inputs sit at VBE, at W/L = 1 so that the tail sits low enough for the
* pass gate at 1.08 V and -20 C. The mirror diode is on the nodeb side, so a rising
* nodeb lifts the pass gate and closes the loop through the higher-impedance branch.
XMT otail ngate vss vss sg13_lv_nmos w=10u l=4u                ; 12.5 uA from IREF
XM1 odiode nodeb otail vss sg13_lv_nmos w=4u l=4u
XM2 ampout nodea otail vss sg13_lv_nmos w=4u l=4u
XM3 odiode odiode vdd vdd sg13_lv_pmos w=5u l=2u
XM4 ampout odiode vdd vdd sg13_lv_pmos w=5u l=2u

* START-UP
* The start-up watches the branch current itself, not nodea. A copy of the branch current sinks
* two thirds of it against a 5 uA pull-up from pgate, so XSU pulls the pass gate down until the
* branches carry three quarters of nominal. Released at a VBE on nodea, it let go where both nodes
* still sat on R1 alone, and a 1 mV amplifier offset then held the loop at 39 % of its current.
XSP sense pgate vdd vdd sg13_lv_pmos w=5u l=2u                ; 5 uA
XSC copy pass vdd vdd sg13_lv_pmos w=10u l=2u ng=2            ; branch current copy
XSD copy copy vss vss sg13_lv_nmos w=3u l=2u ng=3
XSS sense copy vss vss sg13_lv_nmos w=2u l=2u ng=2            ; two thirds of the copy
XSU pass sense vss vss sg13_lv_nmos w=1u l=0.5u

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
CWNODEA nodea vss 5f                ; 30 um around the R1 meander
CWNODEB nodeb vss 5f                ; 30 um around the R1 meander
CWEMITB emitb vss 3f                ; 20 um across the eight emitters
CWODIODE odiode vss 2f              ; 10 um
CWSENSE sense vss 2f                ; 10 um
CWCOPY copy vss 2f                  ; 10 um
CWFEED feed vss 2f                  ; 10 um
CWCASGATE casgate vss 5f            ; 30 um from the follower to the cascode
.ends bias_ref
