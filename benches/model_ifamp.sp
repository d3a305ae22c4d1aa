IF amplifier with its bias generator, driven from the mixer drains' source impedance

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 50u

* BIAS GENERATOR
* Stand-in loads on the outputs that this bench does not use, as in the ifamp bench
XBIAS iref irep irefr ishift idac istring iif ilo icmp vddb 0 bias_gen
VMCMP vddb icmp 0
XLREP irep 0 0 rppd w=2u l=4.4u
XLREFR irefr 0 0 rppd w=2u l=4.4u
XLSHIFT ishift vgate 0 rppd w=0.5u l=19u
VGATE vgate 0 0.5
XLDAC idac 0 0 rppd w=0.5u l=15u
XLSTRING istring 0 0 rppd w=1u l=38.02u
XQLO ilo ilo 0 0 npn13G2 Nx=1
VMIF iif ibias 0

* AMPLIFIER
XAMP inp inn outp outn ibias vdda 0 if_amp
RLOAD outp outn 100

* DRAIN SOURCE
* Antiphase 1 GHz EMFs whose peak a side follows v(ifstep). The model script appends the
* amplitude steps and the source impedance a side (RSP, RSN and their series reactance).
BSP srcpb 0 V = v(ifstep)*sin(2*pi*1e9*time)
BSN srcnb 0 V = -v(ifstep)*sin(2*pi*1e9*time)
VSP srcp srcpb DC 0 AC 0.5
VSN srcn srcnb DC 0 AC 0.5 180
RIFSTEP ifstep 0 1meg

.save v(inp) v(inn) v(outp) v(outn) v(srcp) v(srcn) v(ifstep) v(xamp.basep) v(xamp.basen) v(xamp.emitp1) v(xamp.emitn1) v(ibias) i(vdda)

.control
* SMALL SIGNAL
ac dec 20 100e6 20e9
let pingain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
foreach f 0.1e9 0.25e9 0.5e9 0.75e9 1e9 1.5e9 2e9 3e9 4e9 5e9 6e9 8e9
  meas ac point find pingain at=$f > /dev/null
  echo "ac pin response $f $&point dB"
end
meas ac pin_1g find pingain at=1e9 > /dev/null
echo "ac pin gain $&pin_1g dB"

* OUTPUT RESISTANCE
* A second load of 200 ohm; the two gains give the Thevenin resistance of the output
alter RLOAD 200
ac lin 1 1e9 1e9
let pin200 = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "ac pin gain 200 ohm $&pin200 dB"
destroy all
alter RLOAD 100

* AMPLITUDE STEPS
tran 2p $&t_ifamp_stop
set wr_singlescale
set wr_vecnames
wrdata ifamp.dat v(inp) v(inn) v(outp) v(outn) v(ifstep) v(xamp.basep) v(xamp.emitp1) v(xamp.emitn1) i(vdda)
.endc
.end
