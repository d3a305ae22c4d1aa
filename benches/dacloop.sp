gate-bias DAC buffer loop gain with its VG load

* SUPPLY
VDD vdd 0 {vdd}

* CLOSED DAC
* A complete DAC with its own bias and load sets the tap for the opened copy and shows the VG it
* must reproduce
IREFCLOSED 0 irefclosed 50u
XBIASCLOSED irefclosed irepclosed irefrclosed ishiftclosed idacclosed istringclosed iifclosed iloclosed icmpclosed vdd 0 bias_gen
VB4 b4 0 {vdd}
VB3 b3 0 {vdd}
VB2 b2 0 {vdd}
VB1 b1 0 {vdd}
VB0 b0 0 {vdd}
XREF b4 b3 b2 b1 b0 vgref idacclosed istringclosed vdd 0 bias_dac
XCVGREF vgref 0 cap_cmim w=46u l=46u
XRSREF ishiftclosed vgref 0 rppd w=0.5u l=19u
RREPCLOSED irepclosed 0 600
RREFCLOSED irefrclosed 0 600
RIIFCLOSED iifclosed 0 1k
RILOCLOSED iloclosed 0 4k
VICMPCLOSED icmpclosed 0 0.8

* OPENED BUFFER
* 1 GH keeps the DC loop closed and 1 F carries the test signal onto the feedback gate alone.
* The input hangs on the closed DAC's selected tap (xref.sel) through the tree's own resistance.
IREF 0 iref 50u
XBIAS iref irep irefr ishift idac istring iif ilo icmp vdd 0 bias_gen
XAMP tap fbin fbout vg idac vdd 0 dac_amp
XLSTRING istring 0 0 rppd w=1u l=38.02u
RTAP xref.sel tap 1k
LBREAK fbout fbin 1G
CINJ fbin acin 1
VINJ acin 0 DC 0 AC 1

* VG LOAD AS BUILT
* The balun centre tap with its bypass, the mixer gates behind it, and the replica with its level shift
XCORE rf lop lon d1 d2 base coll balin vg irep irefr ishift clk cmp icmp vdd 0 vmix_core
XBALUN balin lop lon vg 0 lo_balun
XLOBUF lo base coll ilo vdd 0 lo_buffer
XIF d1 d2 ifp ifn iif vdd 0 if_amp
VCLK clk 0 0
RLO lo 0 50
RRF rf 0 50
RLOAD ifp ifn 100

.save v(fbin) v(fbout) v(vg) v(vgref) v(tap)

.control
set worst_margin = 1000
set worst_unity = 0

* HIGHEST CODE, THEN LOWEST
foreach pass 1 2
  if $pass eq 2
    alter vb4 dc = 0
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  op
  let vg_open = v(vg)
  let vg_closed = v(vgref)
  let tap_v = v(tap)
  set tap_text = "$&tap_v"
  echo "tap $tap_text V: vg open $&vg_open V, closed $&vg_closed V"

  ac dec 40 1k 10g
  let loop = -v(fbout) / v(fbin)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at_unity find loop_deg at=unity
  * A loop that leads at unity reads as a margin above 180 unless the phase is wrapped first
  let wrapped = phase_at_unity - 360 * floor((phase_at_unity + 180) / 360)
  let margin = 180 - abs(wrapped)
  let unity_mhz = unity / 1e6
  let dc_gain = loop_db[0]
  echo "tap $tap_text V: margin $&margin deg, unity $&unity_mhz MHz, dc loop gain $&dc_gain dB"
  if margin lt $worst_margin
    set worst_margin = "$&margin"
    set worst_unity = "$&unity_mhz"
  end
end

echo "phase_margin_deg = $worst_margin"
echo "unity_mhz = $worst_unity"
.endc
.end
