loop: phase margin of every integrator in both resets and both counts of a row, loaded as the timing table connects it
* A 1 TOhm shunt on every node gives the plates behind open switches a DC path. KLU keeps the AC sweeps of
* this large circuit short.
.options klu rshunt=1e12 itl1=400 gminsteps=0

* feed the supply and the common mode
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65

* drive each control from VDDA with a gain of 1 (high) or 0 (low), which the control block sets for each phase
ERST PHI_RST 0 VDDA 0 1
EC1 PHI_C1 0 VDDA 0 0
EMIL PHI_MIL 0 VDDA 0 1
ESIG PHI_SIG 0 VDDA 0 0
EREF PHI_REF 0 VDDA 0 1
EBC PHI_BC 0 VDDA 0 1
ERS SAMPLE_RS 0 VDDA 0 1
ESS SAMPLE_SS 0 VDDA 0 0

* probe between the amplifier output and the feedback node
* The inductor is the DC path that an integrating or sampling loop lacks. It holds OUT at VCOM and is an
* open circuit above a few hertz, so the loop at its crossover is the integrator's own.
.subckt probe OUT FB SUM
VINJ FB OUT dc 0 ac 1
IINJ 0 FB dc 0 ac 0
LDC FB SUM 1T
.ends

* The input unit with its four bolometer lines, each joined to the summing node or parked on VCOM. The
* far end of every bolometer sits on VCOM, so no DC current flows through the DC path and the operating
* point is that at the start of an integration. VDET, CAL_OUT and ground are AC grounds like VCOM, so the
* small-signal load is the same.
.subckt lines SUM VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC
XIN VDDA VSSA VCOM SUM LS LCDS LB LC PHI_SIG PHI_REF PHI_BC input_unit
RB LB VCOM 150k
RC LC VCOM 150k
RS LS VCOM 150k
RCDS LCDS VCOM 150k
CLS LS VSSA 2p
CLCDS LCDS VSSA 2p
.ends

* one integrator of each split ratio with its own bias, probe, lines and hold cell, whose top-plate
* and bottom-plate switches of each capacitor close together for the reset before its count and the count
IB1 VDDA ib1 1u
X1 VDDA VSSA VCOM ib1 sum1 out1 fb1 PHI_RST integrator_n1
XP1 out1 fb1 sum1 probe
XL1 sum1 VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC lines
XH1 VDDA VSSA VCOM out1 rst1 rsb1 sst1 ssb1 SAMPLE_RS SAMPLE_RS SAMPLE_SS SAMPLE_SS hold

IB2 VDDA ib2 1u
X2 VDDA VSSA VCOM ib2 sum2 out2 fb2 PHI_RST PHI_C1 PHI_MIL integrator_n2
XP2 out2 fb2 sum2 probe
XL2 sum2 VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC lines
XH2 VDDA VSSA VCOM out2 rst2 rsb2 sst2 ssb2 SAMPLE_RS SAMPLE_RS SAMPLE_SS SAMPLE_SS hold

IB4 VDDA ib4 1u
X4 VDDA VSSA VCOM ib4 sum4 out4 fb4 PHI_RST PHI_C1 PHI_MIL integrator_n4
XP4 out4 fb4 sum4 probe
XL4 sum4 VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC lines
XH4 VDDA VSSA VCOM out4 rst4 rsb4 sst4 ssb4 SAMPLE_RS SAMPLE_RS SAMPLE_SS SAMPLE_SS hold

IB8 VDDA ib8 1u
X8 VDDA VSSA VCOM ib8 sum8 out8 fb8 PHI_RST PHI_C1 PHI_MIL integrator_n8
XP8 out8 fb8 sum8 probe
XL8 sum8 VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC lines
XH8 VDDA VSSA VCOM out8 rst8 rsb8 sst8 ssb8 SAMPLE_RS SAMPLE_RS SAMPLE_SS SAMPLE_SS hold

* start every loop at VCOM
.nodeset v(out1)=1.65 v(fb1)=1.65 v(sum1)=1.65 v(out2)=1.65 v(fb2)=1.65 v(sum2)=1.65
.nodeset v(out4)=1.65 v(fb4)=1.65 v(sum4)=1.65 v(out8)=1.65 v(fb8)=1.65 v(sum8)=1.65

.control
set num_threads=1
* Controls of each phase, high (1) or low (0): PHI_RST PHI_C1 PHI_MIL, PHI_SIG PHI_REF PHI_BC,
* SAMPLE_RS _SS. Each reset has the whole Miller capacitor from its first edge, the lines and C1 of the
* count that follows, and the hold capacitor of that count already joined.
setplot const
compose reset_ref values 1 0 1  0 1 1  1 0
compose ref       values 0 0 0  0 1 1  1 0
compose reset_sig values 1 1 1  1 0 1  0 1
compose sig       values 0 1 1  1 0 1  0 1
foreach phase reset_ref ref reset_sig sig
  * set the controls of the phase
  let k = 0
  foreach control erst ec1 emil esig eref ebc ers ess
    alter $control gain = const.{$phase}[k]
    let k = k + 1
  end
  * inject a voltage
  foreach n 1 2 4 8
    alter @v.xp{$n}.vinj[acmag]=1
    alter @i.xp{$n}.iinj[acmag]=0
  end
  ac dec 10 10k 100meg
  set injected = $curplot
  * inject a current
  foreach n 1 2 4 8
    alter @v.xp{$n}.vinj[acmag]=0
    alter @i.xp{$n}.iinj[acmag]=1
  end
  ac dec 10 10k 100meg
  set returned = $curplot
  * combine both injections into the loop gain; the margin is at its last unity-gain crossing
  foreach n 1 2 4 8
    let tv = -{$injected}.v(out$n)/{$injected}.v(fb$n)
    let back = i(v.xp{$n}.vinj)
    let ti = back/(1 - back)
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = vdb(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    let peak_db = vecmax(gain_db)
    echo loop n$n $phase
    if peak_db > 0
      * interpolate between the points of the sweep in log frequency, in which they are evenly spaced
      let log_hz = log10(mag(frequency))
      setscale log_hz
      meas ac crossover_log when gain_db=0 fall=last
      meas ac crossover_deg find phase_deg when gain_db=0 fall=last
      let phase_margin_deg = 180 + crossover_deg
      let crossover_mhz = 10^crossover_log/1e6
      print phase_margin_deg crossover_mhz
      unlet crossover_log crossover_deg crossover_mhz
    else
      * a loop gain under 0 dB over the whole sweep has no crossover at which to lose phase
      echo no unity-gain crossing above 10 kHz
      let phase_margin_deg = 180
      print phase_margin_deg peak_db
    end
    unlet phase_margin_deg peak_db
  end
  destroy $injected $returned
end
.endc
.end
