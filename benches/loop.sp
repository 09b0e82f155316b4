loop: phase margin of every integrator in every phase of a row, loaded as the timing table connects it
* A 1 TOhm shunt on every node gives the plates behind open switches a DC path. KLU keeps the AC sweep of
* this large circuit short.
.options klu rshunt=1e12

* feed the supply and the common mode
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65

* probe between the amplifier output and the feedback node
* The inductor is the DC path that an integrating or sampling loop lacks. It holds OUT at VCOM and is an
* open circuit above a few hertz, so the loop at its crossover is the integrator's own.
.subckt probe OUT FB SUM
VINJ FB OUT dc 0 ac 1
IINJ 0 FB dc 0 ac 0
LDC FB SUM 1G
.ends

* bolometer line on its steering pair, joined to the summing node or parked on VCOM
* The far end of every bolometer sits on VCOM, so no DC current flows through the DC path and the
* operating point is that at the start of an integration. VDET, CAL_OUT and ground are AC grounds like
* VCOM, so the small-signal load is the same.
.subckt line SUM VCOM JOIN PARK VDDA VSSA cline=1f
XJOIN SUM LINE JOIN VDDA VSSA switch_line
XPARK LINE VCOM PARK VDDA VSSA switch_line
RBOL LINE VCOM 150k
CLINE LINE VSSA {cline}
.ends

* the four lines of the input unit: B, C, S and CDS
.subckt lines SUM VCOM JOIN_B JOIN_C JOIN_S JOIN_CDS PARK_B PARK_C PARK_S PARK_CDS VDDA VSSA
XB SUM VCOM JOIN_B PARK_B VDDA VSSA line
XC SUM VCOM JOIN_C PARK_C VDDA VSSA line
XS SUM VCOM JOIN_S PARK_S VDDA VSSA line cline=2p
XCDS SUM VCOM JOIN_CDS PARK_CDS VDDA VSSA line cline=2p
.ends

* hold capacitors on the output, bottom plate towards OUT, top plate switched to VCOM
.subckt hold OUT VCOM SAMPLE_RS SAMPLE_SS VDDA VSSA
XRSB OUT RS_BOT SAMPLE_RS VDDA VSSA switch_sample
XRST RS_TOP VCOM SAMPLE_RS VDDA VSSA switch_sample
XSSB OUT SS_BOT SAMPLE_SS VDDA VSSA switch_sample
XSST SS_TOP VCOM SAMPLE_SS VDDA VSSA switch_sample
XC RS_TOP RS_BOT SS_TOP SS_BOT VSSA chold
.ends

* Each configuration is one integrator with its own bias, probe, lines and hold capacitors. A control
* is tied to VDDA where the timing table holds it high in that phase and to VSSA where it holds it low.
* Line pins: JOIN_B JOIN_C JOIN_S JOIN_CDS then PARK_B PARK_C PARK_S PARK_CDS.

* N = 1 reset
IB_n1_reset VDDA ib_n1_reset 1u
X_n1_reset VDDA VSSA VCOM ib_n1_reset sum_n1_reset out_n1_reset fb_n1_reset VDDA integrator_n1
XP_n1_reset out_n1_reset fb_n1_reset sum_n1_reset probe
XL_n1_reset sum_n1_reset VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n1_reset out_n1_reset VCOM VSSA VSSA VDDA VSSA hold

* N = 1 reference integration
IB_n1_ref VDDA ib_n1_ref 1u
X_n1_ref VDDA VSSA VCOM ib_n1_ref sum_n1_ref out_n1_ref fb_n1_ref VSSA integrator_n1
XP_n1_ref out_n1_ref fb_n1_ref sum_n1_ref probe
XL_n1_ref sum_n1_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n1_ref out_n1_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 1 sample V_REF
IB_n1_sample_ref VDDA ib_n1_sample_ref 1u
X_n1_sample_ref VDDA VSSA VCOM ib_n1_sample_ref sum_n1_sample_ref out_n1_sample_ref fb_n1_sample_ref VSSA integrator_n1
XP_n1_sample_ref out_n1_sample_ref fb_n1_sample_ref sum_n1_sample_ref probe
XL_n1_sample_ref sum_n1_sample_ref VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n1_sample_ref out_n1_sample_ref VCOM VDDA VSSA VDDA VSSA hold

* N = 1 signal integration
IB_n1_sig VDDA ib_n1_sig 1u
X_n1_sig VDDA VSSA VCOM ib_n1_sig sum_n1_sig out_n1_sig fb_n1_sig VSSA integrator_n1
XP_n1_sig out_n1_sig fb_n1_sig sum_n1_sig probe
XL_n1_sig sum_n1_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n1_sig out_n1_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 1 sample V_SIG
IB_n1_sample_sig VDDA ib_n1_sample_sig 1u
X_n1_sample_sig VDDA VSSA VCOM ib_n1_sample_sig sum_n1_sample_sig out_n1_sample_sig fb_n1_sample_sig VSSA integrator_n1
XP_n1_sample_sig out_n1_sample_sig fb_n1_sample_sig sum_n1_sample_sig probe
XL_n1_sample_sig sum_n1_sample_sig VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n1_sample_sig out_n1_sample_sig VCOM VSSA VDDA VDDA VSSA hold

* N = 2 reset before the reference integration, C1 out
IB_n2_reset_ref VDDA ib_n2_reset_ref 1u
X_n2_reset_ref VDDA VSSA VCOM ib_n2_reset_ref sum_n2_reset_ref out_n2_reset_ref fb_n2_reset_ref VDDA VSSA VDDA integrator_n2
XP_n2_reset_ref out_n2_reset_ref fb_n2_reset_ref sum_n2_reset_ref probe
XL_n2_reset_ref sum_n2_reset_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n2_reset_ref out_n2_reset_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 2 reference integration, C2 Miller section alone
IB_n2_ref VDDA ib_n2_ref 1u
X_n2_ref VDDA VSSA VCOM ib_n2_ref sum_n2_ref out_n2_ref fb_n2_ref VSSA VSSA VSSA integrator_n2
XP_n2_ref out_n2_ref fb_n2_ref sum_n2_ref probe
XL_n2_ref sum_n2_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n2_ref out_n2_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 2 sample V_REF
IB_n2_sample_ref VDDA ib_n2_sample_ref 1u
X_n2_sample_ref VDDA VSSA VCOM ib_n2_sample_ref sum_n2_sample_ref out_n2_sample_ref fb_n2_sample_ref VSSA VSSA VDDA integrator_n2
XP_n2_sample_ref out_n2_sample_ref fb_n2_sample_ref sum_n2_sample_ref probe
XL_n2_sample_ref sum_n2_sample_ref VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n2_sample_ref out_n2_sample_ref VCOM VDDA VSSA VDDA VSSA hold

* N = 2 reset before the signal integration, C1 in
IB_n2_reset_sig VDDA ib_n2_reset_sig 1u
X_n2_reset_sig VDDA VSSA VCOM ib_n2_reset_sig sum_n2_reset_sig out_n2_reset_sig fb_n2_reset_sig VDDA VDDA VDDA integrator_n2
XP_n2_reset_sig out_n2_reset_sig fb_n2_reset_sig sum_n2_reset_sig probe
XL_n2_reset_sig sum_n2_reset_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n2_reset_sig out_n2_reset_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 2 signal integration
IB_n2_sig VDDA ib_n2_sig 1u
X_n2_sig VDDA VSSA VCOM ib_n2_sig sum_n2_sig out_n2_sig fb_n2_sig VSSA VDDA VDDA integrator_n2
XP_n2_sig out_n2_sig fb_n2_sig sum_n2_sig probe
XL_n2_sig sum_n2_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n2_sig out_n2_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 2 sample V_SIG
IB_n2_sample_sig VDDA ib_n2_sample_sig 1u
X_n2_sample_sig VDDA VSSA VCOM ib_n2_sample_sig sum_n2_sample_sig out_n2_sample_sig fb_n2_sample_sig VSSA VDDA VDDA integrator_n2
XP_n2_sample_sig out_n2_sample_sig fb_n2_sample_sig sum_n2_sample_sig probe
XL_n2_sample_sig sum_n2_sample_sig VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n2_sample_sig out_n2_sample_sig VCOM VSSA VDDA VDDA VSSA hold

* N = 4 reset before the reference integration, C1 out
IB_n4_reset_ref VDDA ib_n4_reset_ref 1u
X_n4_reset_ref VDDA VSSA VCOM ib_n4_reset_ref sum_n4_reset_ref out_n4_reset_ref fb_n4_reset_ref VDDA VSSA VDDA integrator_n4
XP_n4_reset_ref out_n4_reset_ref fb_n4_reset_ref sum_n4_reset_ref probe
XL_n4_reset_ref sum_n4_reset_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n4_reset_ref out_n4_reset_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 4 reference integration, C2 Miller section alone
IB_n4_ref VDDA ib_n4_ref 1u
X_n4_ref VDDA VSSA VCOM ib_n4_ref sum_n4_ref out_n4_ref fb_n4_ref VSSA VSSA VSSA integrator_n4
XP_n4_ref out_n4_ref fb_n4_ref sum_n4_ref probe
XL_n4_ref sum_n4_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n4_ref out_n4_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 4 sample V_REF
IB_n4_sample_ref VDDA ib_n4_sample_ref 1u
X_n4_sample_ref VDDA VSSA VCOM ib_n4_sample_ref sum_n4_sample_ref out_n4_sample_ref fb_n4_sample_ref VSSA VSSA VDDA integrator_n4
XP_n4_sample_ref out_n4_sample_ref fb_n4_sample_ref sum_n4_sample_ref probe
XL_n4_sample_ref sum_n4_sample_ref VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n4_sample_ref out_n4_sample_ref VCOM VDDA VSSA VDDA VSSA hold

* N = 4 reset before the signal integration, C1 in
IB_n4_reset_sig VDDA ib_n4_reset_sig 1u
X_n4_reset_sig VDDA VSSA VCOM ib_n4_reset_sig sum_n4_reset_sig out_n4_reset_sig fb_n4_reset_sig VDDA VDDA VDDA integrator_n4
XP_n4_reset_sig out_n4_reset_sig fb_n4_reset_sig sum_n4_reset_sig probe
XL_n4_reset_sig sum_n4_reset_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n4_reset_sig out_n4_reset_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 4 signal integration
IB_n4_sig VDDA ib_n4_sig 1u
X_n4_sig VDDA VSSA VCOM ib_n4_sig sum_n4_sig out_n4_sig fb_n4_sig VSSA VDDA VDDA integrator_n4
XP_n4_sig out_n4_sig fb_n4_sig sum_n4_sig probe
XL_n4_sig sum_n4_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n4_sig out_n4_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 4 sample V_SIG
IB_n4_sample_sig VDDA ib_n4_sample_sig 1u
X_n4_sample_sig VDDA VSSA VCOM ib_n4_sample_sig sum_n4_sample_sig out_n4_sample_sig fb_n4_sample_sig VSSA VDDA VDDA integrator_n4
XP_n4_sample_sig out_n4_sample_sig fb_n4_sample_sig sum_n4_sample_sig probe
XL_n4_sample_sig sum_n4_sample_sig VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n4_sample_sig out_n4_sample_sig VCOM VSSA VDDA VDDA VSSA hold

* N = 8 reset before the reference integration, C1 out
IB_n8_reset_ref VDDA ib_n8_reset_ref 1u
X_n8_reset_ref VDDA VSSA VCOM ib_n8_reset_ref sum_n8_reset_ref out_n8_reset_ref fb_n8_reset_ref VDDA VSSA VDDA integrator_n8
XP_n8_reset_ref out_n8_reset_ref fb_n8_reset_ref sum_n8_reset_ref probe
XL_n8_reset_ref sum_n8_reset_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n8_reset_ref out_n8_reset_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 8 reference integration, C2 Miller section alone
IB_n8_ref VDDA ib_n8_ref 1u
X_n8_ref VDDA VSSA VCOM ib_n8_ref sum_n8_ref out_n8_ref fb_n8_ref VSSA VSSA VSSA integrator_n8
XP_n8_ref out_n8_ref fb_n8_ref sum_n8_ref probe
XL_n8_ref sum_n8_ref VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH_n8_ref out_n8_ref VCOM VSSA VSSA VDDA VSSA hold

* N = 8 sample V_REF
IB_n8_sample_ref VDDA ib_n8_sample_ref 1u
X_n8_sample_ref VDDA VSSA VCOM ib_n8_sample_ref sum_n8_sample_ref out_n8_sample_ref fb_n8_sample_ref VSSA VSSA VDDA integrator_n8
XP_n8_sample_ref out_n8_sample_ref fb_n8_sample_ref sum_n8_sample_ref probe
XL_n8_sample_ref sum_n8_sample_ref VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n8_sample_ref out_n8_sample_ref VCOM VDDA VSSA VDDA VSSA hold

* N = 8 reset before the signal integration, C1 in
IB_n8_reset_sig VDDA ib_n8_reset_sig 1u
X_n8_reset_sig VDDA VSSA VCOM ib_n8_reset_sig sum_n8_reset_sig out_n8_reset_sig fb_n8_reset_sig VDDA VDDA VDDA integrator_n8
XP_n8_reset_sig out_n8_reset_sig fb_n8_reset_sig sum_n8_reset_sig probe
XL_n8_reset_sig sum_n8_reset_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n8_reset_sig out_n8_reset_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 8 signal integration
IB_n8_sig VDDA ib_n8_sig 1u
X_n8_sig VDDA VSSA VCOM ib_n8_sig sum_n8_sig out_n8_sig fb_n8_sig VSSA VDDA VDDA integrator_n8
XP_n8_sig out_n8_sig fb_n8_sig sum_n8_sig probe
XL_n8_sig sum_n8_sig VCOM VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VDDA VSSA lines
XH_n8_sig out_n8_sig VCOM VSSA VSSA VDDA VSSA hold

* N = 8 sample V_SIG
IB_n8_sample_sig VDDA ib_n8_sample_sig 1u
X_n8_sample_sig VDDA VSSA VCOM ib_n8_sample_sig sum_n8_sample_sig out_n8_sample_sig fb_n8_sample_sig VSSA VDDA VDDA integrator_n8
XP_n8_sample_sig out_n8_sample_sig fb_n8_sample_sig sum_n8_sample_sig probe
XL_n8_sample_sig sum_n8_sample_sig VCOM VSSA VSSA VSSA VSSA VDDA VDDA VDDA VDDA VDDA VSSA lines
XH_n8_sample_sig out_n8_sample_sig VCOM VSSA VDDA VDDA VSSA hold

* start every loop at VCOM, which Newton otherwise reaches only by source stepping
.nodeset v(out_n1_reset)=1.65 v(fb_n1_reset)=1.65 v(sum_n1_reset)=1.65
.nodeset v(out_n1_ref)=1.65 v(fb_n1_ref)=1.65 v(sum_n1_ref)=1.65
.nodeset v(out_n1_sample_ref)=1.65 v(fb_n1_sample_ref)=1.65 v(sum_n1_sample_ref)=1.65
.nodeset v(out_n1_sig)=1.65 v(fb_n1_sig)=1.65 v(sum_n1_sig)=1.65
.nodeset v(out_n1_sample_sig)=1.65 v(fb_n1_sample_sig)=1.65 v(sum_n1_sample_sig)=1.65
.nodeset v(out_n2_reset_ref)=1.65 v(fb_n2_reset_ref)=1.65 v(sum_n2_reset_ref)=1.65
.nodeset v(out_n2_ref)=1.65 v(fb_n2_ref)=1.65 v(sum_n2_ref)=1.65
.nodeset v(out_n2_sample_ref)=1.65 v(fb_n2_sample_ref)=1.65 v(sum_n2_sample_ref)=1.65
.nodeset v(out_n2_reset_sig)=1.65 v(fb_n2_reset_sig)=1.65 v(sum_n2_reset_sig)=1.65
.nodeset v(out_n2_sig)=1.65 v(fb_n2_sig)=1.65 v(sum_n2_sig)=1.65
.nodeset v(out_n2_sample_sig)=1.65 v(fb_n2_sample_sig)=1.65 v(sum_n2_sample_sig)=1.65
.nodeset v(out_n4_reset_ref)=1.65 v(fb_n4_reset_ref)=1.65 v(sum_n4_reset_ref)=1.65
.nodeset v(out_n4_ref)=1.65 v(fb_n4_ref)=1.65 v(sum_n4_ref)=1.65
.nodeset v(out_n4_sample_ref)=1.65 v(fb_n4_sample_ref)=1.65 v(sum_n4_sample_ref)=1.65
.nodeset v(out_n4_reset_sig)=1.65 v(fb_n4_reset_sig)=1.65 v(sum_n4_reset_sig)=1.65
.nodeset v(out_n4_sig)=1.65 v(fb_n4_sig)=1.65 v(sum_n4_sig)=1.65
.nodeset v(out_n4_sample_sig)=1.65 v(fb_n4_sample_sig)=1.65 v(sum_n4_sample_sig)=1.65
.nodeset v(out_n8_reset_ref)=1.65 v(fb_n8_reset_ref)=1.65 v(sum_n8_reset_ref)=1.65
.nodeset v(out_n8_ref)=1.65 v(fb_n8_ref)=1.65 v(sum_n8_ref)=1.65
.nodeset v(out_n8_sample_ref)=1.65 v(fb_n8_sample_ref)=1.65 v(sum_n8_sample_ref)=1.65
.nodeset v(out_n8_reset_sig)=1.65 v(fb_n8_reset_sig)=1.65 v(sum_n8_reset_sig)=1.65
.nodeset v(out_n8_sig)=1.65 v(fb_n8_sig)=1.65 v(sum_n8_sig)=1.65
.nodeset v(out_n8_sample_sig)=1.65 v(fb_n8_sample_sig)=1.65 v(sum_n8_sample_sig)=1.65

.control
set num_threads=1
* voltage injection
ac dec 20 10k 100meg
set injected = $curplot
* current injection
alter @v.xp_n1_reset.vinj[acmag]=0
alter @i.xp_n1_reset.iinj[acmag]=1
alter @v.xp_n1_ref.vinj[acmag]=0
alter @i.xp_n1_ref.iinj[acmag]=1
alter @v.xp_n1_sample_ref.vinj[acmag]=0
alter @i.xp_n1_sample_ref.iinj[acmag]=1
alter @v.xp_n1_sig.vinj[acmag]=0
alter @i.xp_n1_sig.iinj[acmag]=1
alter @v.xp_n1_sample_sig.vinj[acmag]=0
alter @i.xp_n1_sample_sig.iinj[acmag]=1
alter @v.xp_n2_reset_ref.vinj[acmag]=0
alter @i.xp_n2_reset_ref.iinj[acmag]=1
alter @v.xp_n2_ref.vinj[acmag]=0
alter @i.xp_n2_ref.iinj[acmag]=1
alter @v.xp_n2_sample_ref.vinj[acmag]=0
alter @i.xp_n2_sample_ref.iinj[acmag]=1
alter @v.xp_n2_reset_sig.vinj[acmag]=0
alter @i.xp_n2_reset_sig.iinj[acmag]=1
alter @v.xp_n2_sig.vinj[acmag]=0
alter @i.xp_n2_sig.iinj[acmag]=1
alter @v.xp_n2_sample_sig.vinj[acmag]=0
alter @i.xp_n2_sample_sig.iinj[acmag]=1
alter @v.xp_n4_reset_ref.vinj[acmag]=0
alter @i.xp_n4_reset_ref.iinj[acmag]=1
alter @v.xp_n4_ref.vinj[acmag]=0
alter @i.xp_n4_ref.iinj[acmag]=1
alter @v.xp_n4_sample_ref.vinj[acmag]=0
alter @i.xp_n4_sample_ref.iinj[acmag]=1
alter @v.xp_n4_reset_sig.vinj[acmag]=0
alter @i.xp_n4_reset_sig.iinj[acmag]=1
alter @v.xp_n4_sig.vinj[acmag]=0
alter @i.xp_n4_sig.iinj[acmag]=1
alter @v.xp_n4_sample_sig.vinj[acmag]=0
alter @i.xp_n4_sample_sig.iinj[acmag]=1
alter @v.xp_n8_reset_ref.vinj[acmag]=0
alter @i.xp_n8_reset_ref.iinj[acmag]=1
alter @v.xp_n8_ref.vinj[acmag]=0
alter @i.xp_n8_ref.iinj[acmag]=1
alter @v.xp_n8_sample_ref.vinj[acmag]=0
alter @i.xp_n8_sample_ref.iinj[acmag]=1
alter @v.xp_n8_reset_sig.vinj[acmag]=0
alter @i.xp_n8_reset_sig.iinj[acmag]=1
alter @v.xp_n8_sig.vinj[acmag]=0
alter @i.xp_n8_sig.iinj[acmag]=1
alter @v.xp_n8_sample_sig.vinj[acmag]=0
alter @i.xp_n8_sample_sig.iinj[acmag]=1
ac dec 20 10k 100meg
* loop gain of each configuration from both injections, margin at its last unity-gain crossing
foreach cfg n1_reset n1_ref n1_sample_ref n1_sig n1_sample_sig n2_reset_ref n2_ref n2_sample_ref n2_reset_sig n2_sig n2_sample_sig n4_reset_ref n4_ref n4_sample_ref n4_reset_sig n4_sig n4_sample_sig n8_reset_ref n8_ref n8_sample_ref n8_reset_sig n8_sig n8_sample_sig
  let tv = -{$injected}.v(out_{$cfg})/{$injected}.v(fb_{$cfg})
  let returned = i(v.xp_{$cfg}.vinj)
  let ti = returned/(1 - returned)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = vdb(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac crossover_hz when gain_db=0 fall=last
  meas ac crossover_deg find phase_deg when gain_db=0 fall=last
  let phase_margin_deg = 180 + crossover_deg
  let crossover_mhz = crossover_hz/1e6
  echo loop $cfg
  print phase_margin_deg crossover_mhz
  unlet crossover_hz crossover_deg phase_margin_deg crossover_mhz
end
.endc
.end
