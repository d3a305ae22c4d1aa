* The whole mixer with its code set by operating points of its own, LO from t_fixed_rf
.include timing.inc
.param t_lo={t_fixed_rf}
.include mixer_rig.inc
.csparam supply={vdd}

* REFERENCE
IREF 0 iref 50u

* CODE FROM THE BENCH
* The comparator stays in reset with its strobe low
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VSTROBE strobe 0 0

.save v(xtop.irep) v(xtop.irefr)

.control
* SEARCH BY OPERATING POINTS
* Bit by bit from the top, as the controller searches, a bit is kept while the replica reads at
* or above the reference. The comparator's offset and the search's timing are not in these
* decisions. Each operating point must find the drop reference in its running state, whose
* level-shift current the start-up row holds at 15 to 27 uA; its low-current state gives about
* 10 uA and would bias every block wrongly, and a failed operating point gives no number. The
* pass of weight 0 only sets the final code. Each deck terminates the RF port itself.
set code = 0
foreach weight 16 8 4 2 1 0
  let trial = $code + $weight
  let level4 = supply * floor(trial / 16)
  let level3 = supply * (floor(trial / 8) - 2 * floor(trial / 16))
  let level2 = supply * (floor(trial / 4) - 2 * floor(trial / 8))
  let level1 = supply * (floor(trial / 2) - 2 * floor(trial / 4))
  let level0 = supply * (trial - 2 * floor(trial / 2))
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  if $weight gt 0
    op
    let shift_ua = @n.xtop.xbias.xref.xpsh.nsg13_lv_pmos[ids] * 1e6
    let difference_mv = (v(xtop.irep) - v(xtop.irefr)) * 1000
    echo "operating point at code $&trial: replica minus reference $&difference_mv mV, level shift $&shift_ua uA"
    let running = shift_ua ge 15
    if running eq 0
      echo "error: no operating point with the drop reference running at code $&trial"
      quit 1
    end
    if difference_mv ge 0
      set code = "$&trial"
    end
  end
end
echo "code = $code"
echo "done = 1"

.endc
