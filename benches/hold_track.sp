hold_track: tracking time constant of C_RS and C_SS in the hold cell, every switch closed and OUT on a ramp
* supplies and controls, every switch closed
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
VTR PHI_TR 0 {vdd}
VSR PHI_SR 0 {vdd}
VTS PHI_TS 0 {vdd}
VSS2 PHI_SS 0 {vdd}
* OUT rests at 0.1 V, then rises at 10 V/us, so the lag has settled for 8 time constants at 0.6 V
VOUT OUT 0 pwl(0 0.1 100n 0.1 400n 3.1)
XH VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT PHI_TR PHI_SR PHI_TS PHI_SS hold
.control
set num_threads=1
option reltol=1e-5
tran 1n 400n 0 1n
* lag of each capacitor's voltage behind VCOM - OUT, over the slope, inside the output range
let slope = 10e6
let inside = (v(OUT) ge 0.6)*(v(OUT) le 2.7)
let tau_rs = (v(RS_TOP) - v(RS_BOT) - v(VCOM) + v(OUT))/slope
let tau_ss = (v(SS_TOP) - v(SS_BOT) - v(VCOM) + v(OUT))/slope
let tau_rs_ns = vecmax(tau_rs*inside)*1e9
let tau_ss_ns = vecmax(tau_ss*inside)*1e9
print tau_rs_ns tau_ss_ns
* OUT where C_RS lags most, and the largest difference of the two
let worst = tau_rs*inside ge vecmax(tau_rs*inside)
let tau_v = mean(v(OUT)*worst)/mean(worst)
print tau_v
let tau_diff_ps = vecmax(abs(tau_rs - tau_ss)*inside)*1e12
print tau_diff_ps
.endc
.end
