trim path settling from power-up with reset held at the first trial code

.include trim_rig.inc

* RESET STATE
* The controller holds code 16 and no strobe while reset is asserted
VB4 b4 0 {vdd}
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VSTROBE strobe 0 0

.save v(vdd) v(xtop.vg) v(xtop.irep) v(xtop.irefr) v(xtop.xbias.pgatea) v(xtop.xbias.pgateb) v(xtop.ishift) v(xtop.idac)
+ @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids] @n.xtop.xbias.xref.xpdac.nsg13_lv_pmos[ids] v(xtop.xbias.pass) v(xtop.xbias.xref.otail) v(xtop.xbias.xref.nodea) v(xtop.xbias.xref.nodeb)
+ v(xtop.xbias.vcn) v(xtop.xbias.pcas)

.control
tran 1n 3u
let last = length(time) - 1
let difference = v(xtop.irep) - v(xtop.irefr)

* DROP REFERENCE AT THE END
* The pass gate must stay above the amplifier's tail by a saturation voltage
let ishift_ua = @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids][last] * 1e6
let idac_ua = @n.xtop.xbias.xref.xpdac.nsg13_lv_pmos[ids][last] * 1e6
let pass_v = v(xtop.xbias.pass)[last]
let amp_headroom = v(xtop.xbias.pass)[last] - v(xtop.xbias.xref.otail)[last]
let nodea_mv = v(xtop.xbias.xref.nodea)[last] * 1000
let branch_mismatch_mv = (v(xtop.xbias.xref.nodea)[last] - v(xtop.xbias.xref.nodeb)[last]) * 1000
echo "ishift_ua = $&ishift_ua"
echo "idac_ua = $&idac_ua"
echo "pass_gate_v = $&pass_v"
echo "amp_output_headroom_v = $&amp_headroom"
echo "nodea_mv = $&nodea_mv"
echo "amp_input_error_mv = $&branch_mismatch_mv"

* LAST TIME EACH NODE LEFT ITS BAND
* Bands: 1 mV on a node, 0.5 mV on the comparator's input difference (about 0.4 % of the replica)
set names = ( pgatea pgateb pass vg irep irefr ishift difference vcn pcas )
let index = 1
foreach wave v(xtop.xbias.pgatea) v(xtop.xbias.pgateb) v(xtop.xbias.pass) v(xtop.vg) v(xtop.irep) v(xtop.irefr) v(xtop.ishift) difference v(xtop.xbias.vcn) v(xtop.xbias.pcas)
  let trace = $wave
  let band = 1m
  if index eq 8
    let band = 0.5m
  end
  let final = trace[last]
  let outside = abs(trace - final) gt band
  let settled = 0
  let k = last
  while k gt 0
    if outside[k] gt 0.5
      let settled = time[k]
      break
    end
    let k = k - 1
  end
  let settled_ns = settled * 1e9
  let final_mv = final * 1000
  set name = $names[$&index]
  echo "settle_ns_$name = $&settled_ns"
  echo "$name final $&final_mv mV"
  let index = index + 1
end
.endc
.end
