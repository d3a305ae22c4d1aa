.subckt bias_gen iref irep irefr ishift idac iif ilo vdd vss

* NMOS INPUT MIRROR
* The 4 kohm drops hold the sinks near the input diode's own VDS, which removes
* most of the DIBL error between them.
XMN0 iref iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XMNA sinka iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XMNB sinkb iref vss vss sg13_lv_nmos w=40u l=4u ng=4
XRSA pgatea sinka vss rppd w=0.5u l=7.4u
XRSB pgateb sinkb vss rppd w=0.5u l=7.4u

* TRIM MIRRORS
* 10u/4u fingers at 5 uA each, so ratios are finger counts. The replica and
* reference outputs are twins and see the same drain voltage.
XMPA pgatea pgatea vdd vdd sg13_lv_pmos w=100u l=4u ng=10
XMPREP irep pgatea vdd vdd sg13_lv_pmos w=400u l=4u ng=40     ; 200 uA
XMPREF irefr pgatea vdd vdd sg13_lv_pmos w=400u l=4u ng=40    ; 200 uA
XMPSH ishift pgatea vdd vdd sg13_lv_pmos w=40u l=4u ng=4      ; 20 uA
XMPDAC idac pgatea vdd vdd sg13_lv_pmos w=100u l=4u ng=10     ; 50 uA

* AMPLIFIER BIASES
* Shorter 10u/2u fingers at 5 uA stay close to weak inversion. At 1.08 V and -20 C
* iif has only 0.15 V across it and still delivers about 92 % of its nominal.
XMPB pgateb pgateb vdd vdd sg13_lv_pmos w=100u l=2u ng=10
XMPIF iif pgateb vdd vdd sg13_lv_pmos w=1000u l=2u ng=100     ; 500 uA
XMPLO ilo pgateb vdd vdd sg13_lv_pmos w=400u l=2u ng=40       ; 200 uA
.ends bias_gen
