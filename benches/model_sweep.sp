Verilog-A model of the mixer, stepped in RF power
.param lo_dbm=0
.param lo_emf={2*sqrt(2*50*1m*pwr(10, lo_dbm/10))}

.control
pre_osdi vmix.osdi
.endc

* MODEL
* The model script appends the instance NMIX with the parameters of its fit, and VRFSTEP,
* whose voltage is the peak EMF of each RF step
.model vmix_model vmix

* LO AND RF FROM 50 OHM
VLO losource 0 SIN(0 {lo_emf} 59G 0)
RLO losource lo 50
BRF rfsource 0 V = v(rfstep)*sin(2*pi*{rf_hz}*time)
RRFSTEP rfstep 0 1meg
RRF rfsource rf 50

* IF LOAD
RLOAD ifp ifn 100

.control
tran 0.1p $&t_sweep_stop
set wr_singlescale
set wr_vecnames
wrdata model.dat v(ifp) v(ifn) v(rf)
.endc
.end
