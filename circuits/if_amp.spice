.subckt if_amp inp inn outp outn ibias vdd vss

* INPUT FILTERS
* A 265 pH coil and 40 ohm into 40 fF. Each drain must look open at 60 GHz while its FET is off,
* because 20 ohm into 0.4 pF shunted the RF there and cost 8.6 dB of conversion. The coil is about
* j100 ohm there. A 100 ohm rppd in its place took about 2.8 dB of conversion gain and set a fifth
* of the output noise. With the coil alone the drains swung so far that the pair compressed at
* -2.6 dBm, and the chain's ICP1 fell to -6.5 dBm at tt; the 40 ohm gives back part of that load.
* Cin returns to VSS through a coil, so that it is also a series trap for the LO ahead of the pair.
* 80 fF of Cin set the drains' IF pole near 2.5 GHz with the coil, so Cin is halved and its coil doubled.
LINP inp inlp 265p
RINP inlp inrp 10.0         ; Q 10 at 60 GHz
XRINP inrp filtp vss rppd w=5u l=0.5u      ; 40 ohm
LINN inn inln 265p
RINN inln inrn 10.0
XRINN inrn filtn vss rppd w=5u l=0.5u
XCINP filtp cintp cap_cmim w=5.1u l=5.1u
RCINP cintp cinrp 6.9       ; Q 10 at 59 GHz, as the LO coils
LCINP cinrp vss 187p        ; 58.3 GHz with Cin, even LO rejection at the bcs and wcs capacitor corners
XCINN filtn cintn cap_cmim w=5.1u l=5.1u
RCINN cintn cinrn 6.9
LCINN cinrn vss 187p

* AC COUPLING
* 0.5 pF, corner near 100 MHz. The LO shifts the drains and the pair's bias when it starts, and
* the bases recover with this capacitor's time constant: 1 pF left the gain rising 0.06 dB a ns
* at 8 ns after the LO start.
XCACP filtp basep cap_cmim w=18.2u l=18.2u
XCACN filtn basen cap_cmim w=18.2u l=18.2u

* BASE BIAS
* 2 kohm, so that the bases recover from the drains' shift at the LO start about twice as fast as
* with 3 kohm, which left the IF 0.016 dB below its final value 8 ns after the start at tt. The
* shunt costs about 0.2 dB of gain.
XRBP ibias basep vss rppd w=1u l=7.6u      ; 2 kohm
XRBN ibias basen vss rppd w=1u l=7.6u

* BIAS REFERENCE
* One emitter and one degeneration unit at the pair's density, fed by ibias.
* Its base is fed through ten Rb units in series. Its base current is a tenth of a
* side's, so the string drops what one Rb drops at a side's base, and the pair's
* base-current error cancels.
* The capacitor across the string turns the reference into a plain diode at high
* frequency, because without it the string and the base capacitance ring with the bias node.
XQREF ibias baseref emitref vss npn13G2 Nx=1
XREREF emitref vss vss rppd w=5u l=1.26u
XRX1 ibias string1 vss rppd w=1u l=7.6u
XRX2 string1 string2 vss rppd w=1u l=7.6u
XRX3 string2 string3 vss rppd w=1u l=7.6u
XRX4 string3 string4 vss rppd w=1u l=7.6u
XRX5 string4 string5 vss rppd w=1u l=7.6u
XRX6 string5 string6 vss rppd w=1u l=7.6u
XRX7 string6 string7 vss rppd w=1u l=7.6u
XRX8 string7 string8 vss rppd w=1u l=7.6u
XRX9 string8 string9 vss rppd w=1u l=7.6u
XRX10 string9 baseref vss rppd w=1u l=7.6u
XCX ibias baseref cap_cmim w=26u l=26u

* AMPLIFYING PAIR
* Ten emitters a side at 0.5 mA, each with its own 80 ohm (8 ohm a side), twice the first design's,
* because the input coil gives the pair about 2.8 dB more IF than the 100 ohm it replaced.
* Collectors are crossed so that the stage does not invert.
XQP1 outn basep emitp1 vss npn13G2 Nx=1
XQP2 outn basep emitp2 vss npn13G2 Nx=1
XQP3 outn basep emitp3 vss npn13G2 Nx=1
XQP4 outn basep emitp4 vss npn13G2 Nx=1
XQP5 outn basep emitp5 vss npn13G2 Nx=1
XQP6 outn basep emitp6 vss npn13G2 Nx=1
XQP7 outn basep emitp7 vss npn13G2 Nx=1
XQP8 outn basep emitp8 vss npn13G2 Nx=1
XQP9 outn basep emitp9 vss npn13G2 Nx=1
XQP10 outn basep emitp10 vss npn13G2 Nx=1
XREP1 emitp1 vss vss rppd w=5u l=1.26u
XREP2 emitp2 vss vss rppd w=5u l=1.26u
XREP3 emitp3 vss vss rppd w=5u l=1.26u
XREP4 emitp4 vss vss rppd w=5u l=1.26u
XREP5 emitp5 vss vss rppd w=5u l=1.26u
XREP6 emitp6 vss vss rppd w=5u l=1.26u
XREP7 emitp7 vss vss rppd w=5u l=1.26u
XREP8 emitp8 vss vss rppd w=5u l=1.26u
XREP9 emitp9 vss vss rppd w=5u l=1.26u
XREP10 emitp10 vss vss rppd w=5u l=1.26u

XQN1 outp basen emitn1 vss npn13G2 Nx=1
XQN2 outp basen emitn2 vss npn13G2 Nx=1
XQN3 outp basen emitn3 vss npn13G2 Nx=1
XQN4 outp basen emitn4 vss npn13G2 Nx=1
XQN5 outp basen emitn5 vss npn13G2 Nx=1
XQN6 outp basen emitn6 vss npn13G2 Nx=1
XQN7 outp basen emitn7 vss npn13G2 Nx=1
XQN8 outp basen emitn8 vss npn13G2 Nx=1
XQN9 outp basen emitn9 vss npn13G2 Nx=1
XQN10 outp basen emitn10 vss npn13G2 Nx=1
XREN1 emitn1 vss vss rppd w=5u l=1.26u
XREN2 emitn2 vss vss rppd w=5u l=1.26u
XREN3 emitn3 vss vss rppd w=5u l=1.26u
XREN4 emitn4 vss vss rppd w=5u l=1.26u
XREN5 emitn5 vss vss rppd w=5u l=1.26u
XREN6 emitn6 vss vss rppd w=5u l=1.26u
XREN7 emitn7 vss vss rppd w=5u l=1.26u
XREN8 emitn8 vss vss rppd w=5u l=1.26u
XREN9 emitn9 vss vss rppd w=5u l=1.26u
XREN10 emitn10 vss vss rppd w=5u l=1.26u

* LOADS
* 90 ohm leaves the collector near 0.6 V at 1.08 V and -20 C
XRLP vdd outp vss rppd w=20u l=6.7u
XRLN vdd outn vss rppd w=20u l=6.7u

* LO TRAP
* The 59 GHz leakage at the drains passes the pair and exceeded the IF at the output. A series
* resonance across the collectors shorts it. A plain capacitor of equal rejection would cost
* about a third of the IF bandwidth. The coil is a lumped model with Q 10, as the LO coils are.
* The rppd gives the node between the capacitors its DC level.
XCTP outp trapp cap_cmim w=8u l=8u
LTRAPP trapp trappl 75.2p   ; 58.8 GHz, midway between the notches at the bcs and wcs capacitor corners
RTRAPP trappl trapmid 2.79  ; Q 10 at 59 GHz
LTRAPN trapmid trapnl 75.2p
RTRAPN trapnl trapn 2.79
XCTN outn trapn cap_cmim w=8u l=8u
XRTRAP trapmid vss vss rppd w=0.5u l=19u

* WIRE LOADS
CWINP inp vss 2.2f         ; 10 um x 2 um Metal5 lead and half the input coil's ground capacitance
CWINN inn vss 2.2f
CWFILTP filtp vss 2.5f     ; 15 um x 2 um Metal5, the coil's other half, Cin and coupling capacitor
CWFILTN filtn vss 2.5f
CWBASEP basep vss 3.5f     ; 40 um x 1 um Metal2, base strap of ten emitters
CWBASEN basen vss 3.5f     ; 40 um x 1 um Metal2
CWOUTP outp vss 5.2f       ; 60 um x 2 um Metal3, collector strap and load
CWOUTN outn vss 5.2f       ; 60 um x 2 um Metal3
CWBIAS ibias vss 3.2f      ; 40 um x 0.5 um Metal2, bias reference and base resistors
CWREF baseref vss 0.8f     ; 10 um x 0.5 um Metal2
.ends if_amp
