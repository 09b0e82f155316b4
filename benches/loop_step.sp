loop_step: overshoot of integrator_n2 in the reset before the reference integration, after a 10 mV step
.options klu rshunt=1e12

* feed the supply, the common mode and the bias
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u

* step the integrator's own VCOM pin; the lines and the hold capacitors stay on the steady VCOM
VSTEP STEP 0 pwl(0 1.65 1u 1.65 1.001u 1.66)

* The lines on the input unit's own switch cells, driven straight from the controls: switch_pair joins
* LINE_S and LINE_CDS to the summing node, and switch_line cells join LINE_B and LINE_C and park every line
* on VCOM. The input unit's gap logic and wiring are left out, because with them each operating point of
* the loop deck takes minutes of gmin and source stepping. The far end of every bolometer sits on VCOM, so no
* DC current flows through the DC path and the operating point is that at the start of an integration.
* VDET, CAL_OUT and ground are AC grounds like VCOM, so the small-signal load is the same.
.subckt lines SUM VCOM VDDA VSSA JOIN_S JOIN_CDS JOIN_BC PARK_S PARK_CDS PARK_BC
XPAIR LS LCDS SUM JOIN_S JOIN_CDS VDDA VSSA switch_pair
XJB LB SUM JOIN_BC VDDA VSSA switch_line
XJC LC SUM JOIN_BC VDDA VSSA switch_line
XPS LS VCOM PARK_S VDDA VSSA switch_line
XPCDS LCDS VCOM PARK_CDS VDDA VSSA switch_line
XPB LB VCOM PARK_BC VDDA VSSA switch_line
XPC LC VCOM PARK_BC VDDA VSSA switch_line
RB LB VCOM 150k
RC LC VCOM 150k
RS LS VCOM 150k
RCDS LCDS VCOM 150k
CLS LS VSSA 2p
CLCDS LCDS VSSA 2p
.ends

* integrator closed as in the column, reset on, C1 out, Miller sections in, lines B, C and CDS joined, and
* C_RS joined to the output as at the start of the reset before the reference
X1 VDDA VSSA STEP IBIAS SUM OUT OUT VDDA VSSA VDDA integrator_n2
XL SUM VCOM VDDA VSSA VSSA VDDA VDDA VDDA VSSA VSSA lines
XH VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT VDDA VDDA VSSA VSSA hold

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
