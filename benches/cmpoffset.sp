comparator input-referred offset by a slow ramp under continuous strobes

* SUPPLY AND COMPARATOR BIAS
VDD vdd 0 {vdd}
IREF 0 iref 50u
XBIAS iref irepidle irefidle ishiftidle idacidle istringidle iif ilo icmp vdd 0 bias_gen
RREPIDLE irepidle 0 600
RREFIDLE irefidle 0 600
RSHIFTIDLE ishiftidle 0 30k
RDACIDLE idacidle 0 12k
RSTRINGIDLE istringidle 0 9.1k
RIIF iif 0 1k
RILO ilo 0 4k

* CORE WITH THE REPLICA OFF
* The replica gate is held at VSS, so the replica input is set by a bench rppd of the reference's
* size. Its current ramps from 8 mV below the reference drop to 8 mV above it over 2 us.
XCORE rf vss0 vss0 d1 d2 base coll balin vss0 irep irefr vss0 clk cmp icmp vdd 0 vmix_core
VSS0 vss0 0 0
IREFR 0 irefr 200u
IREP 0 irep PWL(0 186.3u 0.2u 186.3u 2.2u 213.7u)
XRREP irep 0 0 rppd w=2u l=4.22u
RRF rf 0 50
RD1 d1 0 50
RD2 d2 0 50
RBASE base 0 1k
RCOLL vdd coll 100
RBAL balin 0 50

* STROBES
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)

.save v(irep) v(irefr) v(cmp) v(clk) v(vdd)

.tran 50p 2.2u

.control
run
let vhalf = v(vdd)[0] / 2
let gap = v(irep) - v(irefr)

* The answer falls once the replica reads above the reference; the offset is the difference at
* the first low answer read 15 ns after a strobe edge, less half the ramp step between strobes
meas tran flip when v(cmp)=vhalf fall=1 from=0.25u
let strobe_count = floor((flip - 10n) / 20n)
let strobe_time = 10n + 20n * strobe_count
meas tran gap_at_flip find gap at=$&strobe_time
let step = 16m / 100
let offset_mv = (gap_at_flip - step / 2) * 1000
echo "comparator_offset_mv = $&offset_mv"
.endc
.end
