mixer chain at the searched code: weak RF tones across the IF band from an operating point
.include ../circuits/vmix_top.spice

.param lo_dbm=0
.param lo_emf={2*sqrt(2*50*1m*pwr(10, lo_dbm/10))}

* CODE OF THE SEARCH
* The model script appends the bits that its search found, which override these
.param bit4=0 bit3=1 bit2=1 bit1=0 bit0=0
VB4 b4 0 {vdd*bit4}
VB3 b3 0 {vdd*bit3}
VB2 b2 0 {vdd*bit2}
VB1 b1 0 {vdd*bit1}
VB0 b0 0 {vdd*bit0}

* DUT
XTOP rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd 0 vmix_top
VSTROBE strobe 0 0

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 50u

* LO FROM 50 OHM
VLO losource 0 SIN(0 {lo_emf} 59G 0)
RLO losource lo 50

* RF TONES FROM 50 OHM
* The model script appends the tone sources in series from rfsource to ground
RRF rfsource rf 50

* IF LOAD
RLOAD ifp ifn 100

.option method=trap

.save v(ifp) v(ifn) v(xtop.d1) v(xtop.d2) v(xtop.lop) v(xtop.lon)

.control
tran 0.5p $&t_tones_stop
set wr_singlescale
set wr_vecnames
wrdata tones.dat v(ifp) v(ifn) v(xtop.d1) v(xtop.d2) v(xtop.lop) v(xtop.lon)
let last = length(time) - 1
echo "points = $&last"
rusage time
.endc
.end
