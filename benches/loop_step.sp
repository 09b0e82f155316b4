loop_step: overshoot of integrator_n2 in the reset before the reference integration, after a 10 mV step
.options klu rshunt=1e12

* feed the supply, the common mode and the bias
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u

* step the integrator's own VCOM pin; the lines and the hold capacitors stay on the steady VCOM
VSTEP STEP 0 pwl(0 1.65 1u 1.65 1.001u 1.66)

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

* integrator closed as in the column, reset on, C1 out, Miller sections in, lines B, C and CDS joined
X1 VDDA VSSA STEP IBIAS SUM OUT OUT VDDA VSSA VDDA integrator_n2
XL SUM VCOM VDDA VDDA VSSA VDDA VSSA VSSA VDDA VSSA VDDA VSSA lines
XH VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT VSSA VSSA VSSA VSSA hold

.control
set num_threads=1
tran 2n 6u
* overshoot against the settled step
meas tran before find v(OUT) at=0.99u
meas tran settled find v(OUT) at=5.9u
meas tran peak max v(OUT) from=1u to=5.9u
let overshoot_pct = 100*(peak - settled)/(settled - before)
print overshoot_pct
.endc
.end
