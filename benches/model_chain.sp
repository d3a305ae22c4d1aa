mixer chain at the searched code: LO path, mixer pair and IF amplifier from an operating point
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
* The comparator stays in reset with its strobe low, as after the search
XTOP rf lo ifp ifn iref b4 b3 b2 b1 b0 strobe cmp vdd 0 vmix_top
VSTROBE strobe 0 0

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF 0 iref 50u

* LO FROM 50 OHM
* Starts at the operating point, so the LO path settles as it does after the chip's LO start
VLO losource 0 SIN(0 {lo_emf} 59G 0)
RLO losource lo 50

* RF FROM 50 OHM
* The model script appends VRFSTEP, whose voltage is the peak EMF of each RF step
BRF rfsource 0 V = v(rfstep)*sin(2*pi*60e9*time)
RRFSTEP rfstep 0 1meg
RRF rfsource rf 50

* IF LOAD
RLOAD ifp ifn 100

.option method=trap

.save v(ifp) v(ifn) v(rf) v(xtop.d1) v(xtop.d2) v(xtop.lop) v(xtop.lon) v(xtop.vg) v(rfstep) i(vdd) v(xtop.xif.basep) v(xtop.xif.basen) v(xtop.xif.emitp1) v(xtop.xif.emitn1)

.control
tran 0.5p $&t_chain_stop
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(ifp) v(ifn) v(rf) v(xtop.d1) v(xtop.d2) v(xtop.lop) v(xtop.lon) v(xtop.vg) v(rfstep) i(vdd) v(xtop.xif.basep) v(xtop.xif.basen)
let last = length(time) - 1
echo "points = $&last"
rusage time
.endc
.end
