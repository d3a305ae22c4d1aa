replica gate voltage for 600 ohm at 200 uA, and for the reference drop

* CORE WITH THE REPLICA GATE DRIVEN
* VG and the level-shift node are held at one voltage, so no current flows in the level shift
VDD vdd 0 {vdd}
VGATE gate 0 0.7
XCORE rf gate gate d1 d2 base coll balin gate irep iref gate clk cmp icmp vdd 0 vmix_core
IICMP icmp 0 37.5u
IREP 0 irep 200u

* REFERENCE CURRENT FROM THE BIAS GENERATOR
IREF 0 irefin 50u
XBIAS irefin irepidle iref shiftidle dacidle stringidle iifidle iloidle icmpidle vdd 0 bias_gen
RREPIDLE irepidle 0 600
RSHIFTIDLE shiftidle 0 40k
RDACIDLE dacidle 0 12k
RSTRINGIDLE stringidle 0 10k
RIIFIDLE iifidle 0 1k
RILOIDLE iloidle 0 4k
RICMPIDLE vdd icmpidle 10k
VCLK clk 0 0
RRF rf 0 50
RD1 d1 0 50
RD2 d2 0 50
RBASE base 0 1k
RCOLL vdd coll 100
RBAL balin 0 50

* VOV - VDS PROBE
* A copy of the replica FET at the replica's gate and drain voltages, outside the core, so that its
* threshold can be read when the core is extracted
EPROBE probesource 0 irep 0 1
RPROBE probesource probedrain 10
XMPROBE probedrain gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=4

* VBE OF A DIODE-CONNECTED NPN13G2
IBE 0 be 10u
XQBE be be 0 0 npn13G2 Nx=1

.save v(irep) v(iref) v(gate) v(be) @n.xmprobe.nsg13_lv_nmos[vth]

.control
op
let drop_mv = v(iref) * 1000
let vbe_mv = v(be) * 1000
echo "reference_drop_mv = $&drop_mv"
echo "vbe_10u_mv = $&vbe_mv"
let ref_v = v(iref)
set ref_text = "$&ref_v"

dc vgate 0.4 1.2 1m
meas dc gate_600 when v(irep)=0.12 fall=1
meas dc gate_ref when v(irep)=$ref_text fall=1
meas dc gate_lo when v(irep)=0.1272 fall=1
meas dc gate_hi when v(irep)=0.1128 fall=1
let vov_vds = v(gate) - @n.xmprobe.nsg13_lv_nmos[vth] - v(irep)
meas dc headroom find vov_vds at=gate_600
let gate_mv = gate_600 * 1000
let gate_ref_mv = gate_ref * 1000
let slope = 12 / ((gate_hi - gate_lo) * 1000)
echo "replica_gate_mv = $&gate_mv"
echo "replica_gate_at_reference_mv = $&gate_ref_mv"
echo "resistance_slope_pct_per_mv = $&slope"
echo "vov_minus_vds = $&headroom"
.endc
.end
