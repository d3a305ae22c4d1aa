IF amplifier with its bias generator into 100 ohm differential

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 50u

* BIAS GENERATOR
XBIAS iref irep irefr ishift idac istring iif ilo icmp vddb 0 bias_gen
VMCMP vddb icmp 0

* STAND-IN LOADS
* Zero-volt sources read each output current at its own load voltage
VMREP irep loadrep 0
XLREP loadrep 0 0 rppd w=2u l=4.4u                 ; replica drain, about 0.12 V
VMREFR irefr loadrefr 0
XLREFR loadrefr 0 0 rppd w=2u l=4.4u               ; 600 ohm reference
VMSHIFT ishift loadshift 0
XLSHIFT loadshift vgate 0 rppd w=0.5u l=19u        ; 10 kohm level shift to VG
VGATE vgate 0 0.5
VMDAC idac loaddac 0
XLDAC loaddac 0 0 rppd w=0.5u l=15u                ; DAC buffer bias, about 0.2 V
XLSTRING istring 0 0 rppd w=1u l=38.02u              ; DAC string top, about 0.24 V
VMLO ilo loadlo 0
XQLO loadlo loadlo 0 0 npn13G2 Nx=1                ; LO buffer VBE reference
VMIF iif ibias 0

* AMPLIFIER
XAMP inp inn outp outn ibias vdda 0 if_amp
RLOAD outp outn 100

* DRAIN SOURCE
* 50 ohm a side stands for the mixer drains, with no DC on the inputs
VSP srcp 0 dc 0 ac 0.5 sin(0 5m 1G)
VSN srcn 0 dc 0 ac 0.5 180 sin(0 5m 1G 0 0 180)
RSP srcp inp 50
RSN srcn inn 50

.control
save v(inp) v(inn) v(outp) v(outn) v(srcp) v(srcn) v(xamp.emitp1) v(xamp.emitn1) v(ibias) v(loadlo) i(vdda) i(vddb) i(vmrep) i(vmrefr) i(vmshift) i(vmdac) i(vmif) i(vmlo)

* LOOP STATE
* Created before the first analysis so that it lives in the const plot and survives destroy
let amps = vector(11)
compose amps values 0.005 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.25 0.3
let nsteps = length(amps)
let k = 0
let found = 0
let g0 = 0
let gprev = 0
let viprev = 0
let voprev = 0

* SMALL SIGNAL
ac dec 40 1e6 100e9
let pingain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let srcgain = db((v(outp)-v(outn))/(v(srcp)-v(srcn)))
meas ac gain_pins find pingain at=1e9
meas ac gain_src find srcgain at=1e9
meas ac gain_59 find srcgain at=59e9
let level3 = gain_src - 3
meas ac f3db when srcgain=level3 fall=last
meas ac fhp when srcgain=level3 rise=1
let bw_ghz = f3db/1e9
let highpass_mhz = fhp/1e6
let rej59_db = gain_src - gain_59
echo "gain_db = $&gain_pins"
echo "gain_src_db = $&gain_src"
echo "bw_ghz = $&bw_ghz"
echo "rej59_db = $&rej59_db"
echo "highpass_mhz = $&highpass_mhz"
destroy all

* COMPRESSION
* Peak source amplitude a side, stepped until the fundamental drops 1 dB below small signal
while k < nsteps
  let a = amps[k]
  alter VSP sin = [ 0 $&a 1G ]
  alter VSN sin = [ 0 $&a 1G 0 0 180 ]
  tran 2p 12n 8n

  if k = 0
    let ifamp_ma = -mean(i(vdda))*1e3
    let biasgen_ma = -mean(i(vddb))*1e3
    let irep_ua = mean(i(vmrep))*1e6
    let irefr_ua = mean(i(vmrefr))*1e6
    let ishift_ua = mean(i(vmshift))*1e6
    let idac_ua = mean(i(vmdac))*1e6
    let iif_ua = mean(i(vmif))*1e6
    let ilo_ua = mean(i(vmlo))*1e6
    let vif_v = mean(v(ibias))
    let vlo_v = mean(v(loadlo))
    echo "ifamp_ma = $&ifamp_ma"
    echo "biasgen_ma = $&biasgen_ma"
    echo "irep_ua = $&irep_ua"
    echo "irefr_ua = $&irefr_ua"
    echo "ishift_ua = $&ishift_ua"
    echo "idac_ua = $&idac_ua"
    echo "iif_ua = $&iif_ua"
    echo "ilo_ua = $&ilo_ua"
    echo "vif_v = $&vif_v"
    echo "vlo_v = $&vlo_v"
  end

  * Minimum VCE of the pair at 0.1 V peak differential from the source
  if k = 2
    let vce_min_v = min(vecmin(v(outn)-v(xamp.emitp1)), vecmin(v(outp)-v(xamp.emitn1)))
    echo "vce_min_v = $&vce_min_v"
  end

  linearize v(inp) v(inn) v(outp) v(outn)
  let phase = 2*pi*1e9*time
  let vd = v(outp)-v(outn)
  let vi = v(inp)-v(inn)
  let vo1 = 2*sqrt(mean(vd*sin(phase))^2 + mean(vd*cos(phase))^2)
  let vi1 = 2*sqrt(mean(vi*sin(phase))^2 + mean(vi*cos(phase))^2)
  let gk = db(vo1/vi1)
  echo "step a=$&a vin_pk=$&vi1 vout_pk=$&vo1 gain=$&gk"

  if k = 0
    let g0 = gk
  end
  let target = g0 - 1
  if found = 0 & gk < target
    let frac = (gprev - target)/(gprev - gk)
    let icp1_vpk = viprev + frac*(vi1 - viprev)
    let ocp1_vpk = voprev + frac*(vo1 - voprev)
    let ocp1_dbm = 10*log10(ocp1_vpk^2/2/100/1e-3)
    echo "icp1_vpk = $&icp1_vpk"
    echo "ocp1_dbm = $&ocp1_dbm"
    let found = 1
  end
  let gprev = gk
  let viprev = vi1
  let voprev = vo1
  destroy all
  let k = k + 1
end

if found = 0
  echo "no 1 dB compression up to the last step"
end
.endc

.end
