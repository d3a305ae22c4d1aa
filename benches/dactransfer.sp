gate-bias DAC transfer over all 32 codes with its loads as built

.include trim_rig.inc

* FORCED CODE
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VSTROBE strobe 0 0

.control
* Results live in the constant plot, which every operating point below can reach
let supply = 0
let code = 0
let needed = -1
* The search ends where the replica reads the reference drop. The target is that drop over the
* nominal 200 uA, and the replica's own resistance is compared with it, so that a replica current
* off its nominal does not move the needed code.
let target = 0
let vg_codes = vector(32)
let gate_codes = vector(32)
let ohm_codes = vector(32)
let margin_codes = vector(32)
* IREF at its full value for operating points; the rig ramps it for transients
alter @iref[pwl] = [ 0 50u 1 50u ]
op
let supply = v(vdd)
let target = v(xtop.irefr) / 200u
let target_now = target
echo "target_ohm = $&target_now"

* STRING CURRENT AGAINST THE DROP REFERENCE BRANCH
let string_now = @n.xtop.xbias.xref.xpcas.nsg13_lv_pmos[ids] * 1e6
let branch_now = @n.xtop.xbias.xref.xpa.nsg13_lv_pmos[ids] * 1e6
let string_ratio_now = string_now / branch_now
let top_now = v(xtop.istring)
echo "string_ua = $&string_now"
echo "branch_ua = $&branch_now"
echo "string_ratio = $&string_ratio_now"
echo "string_top_v = $&top_now"

while code lt 32
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level4 = bit4 * supply
  let level3 = bit3 * supply
  let level2 = bit2 * supply
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let vg_codes[code] = v(xtop.vg)
  let gate_codes[code] = v(xtop.ishift)
  let ohm_codes[code] = v(xtop.irep) / @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids]
  let margin_codes[code] = ohm_codes[code] - target
  let vg_now = v(xtop.vg)
  let gate_now = v(xtop.ishift)
  let ohm_now = ohm_codes[code]
  let rep_now = @n.xtop.xbias.xmprepc.nsg13_lv_pmos[ids] * 1e6
  echo "DAC code $&code: vg $&vg_now V, replica gate $&gate_now V, replica $&ohm_now ohm at $&rep_now uA"
  let code = code + 1
end

* STEPS IN VG
let steps = (vg_codes[1,31] - vg_codes[0,30]) * 1000
let monotonic = vecmin(steps) gt 0
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let vg_low = vg_codes[0]
let vg_high = vg_codes[31]
let gate_low = gate_codes[0]
let gate_high = gate_codes[31]
echo "dac_monotonic = $&monotonic"
echo "dac_step_max_mv = $&step_max"
echo "dac_step_min_mv = $&step_min"
echo "vg_code0_v = $&vg_low"
echo "vg_code31_v = $&vg_high"
echo "replica_gate_code0_v = $&gate_low"
echo "replica_gate_code31_v = $&gate_high"

* CODE WHERE THE REPLICA MEETS THE TARGET
* The step there, as a share of the target, is twice the quantisation error of the search
let landing_step = 0
let code = 0
while code lt 31
  if margin_codes[code] ge 0
    if margin_codes[code + 1] lt 0
      let needed = code + margin_codes[code] / (margin_codes[code] - margin_codes[code + 1])
      let landing_step = (ohm_codes[code] - ohm_codes[code + 1]) / target * 100
    end
  end
  let code = code + 1
end
if margin_codes[0] lt 0
  let needed = 0
end
if margin_codes[31] ge 0
  let needed = 31
end
echo "needed_code = $&needed"
echo "landing_step_pct = $&landing_step"
.endc
.end
