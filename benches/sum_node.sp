sum_node: capacitance C_S of the summing node of integrator_n2 and integrator_n8 with the input unit and its lines
* Each integrator stands in its signal integration with its output and feedback node held at VCOM, and its
* summing node is driven with 1 V of AC at VCOM. At 100 kHz the imaginary part of the current into SUM is
* omega (C_S + C_F) and that out of FB is omega C_F, so C_S comes without the value of C_INT. The amplifier
* has no bias current: a biased first stage would swing X and XM by gm1/(omega CM) against the held output,
* and their few fF of coupling to SUM would count many times over. Its input pair then adds only its overlap
* capacitance, which leaves C_S short by the channel part of M1's gate capacitance.

* supplies and the controls of the signal integration
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
VRST PHI_RST 0 0
VC1 PHI_C1 0 {vdd}
VMIL PHI_MIL 0 {vdd}
VSIG PHI_SIG 0 {vdd}
VREF PHI_REF 0 0
VBC PHI_BC 0 {vdd}

* the input unit with its four bolometer lines, every far end on VCOM so no DC current flows
.subckt lines SUM VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC
XIN VDDA VSSA VCOM SUM LS LCDS LB LC PHI_SIG PHI_REF PHI_BC input_unit
RB LB VCOM 150k
RC LC VCOM 150k
RS LS VCOM 150k
RCDS LCDS VCOM 150k
CLS LS VSSA 2p
CLCDS LCDS VSSA 2p
.ends

* each integrator with SUM driven and FB and OUT held
IB2 VDDA IBIAS2 0
X2 VDDA VSSA VCOM IBIAS2 SUM2 OUT2 FB2 PHI_RST PHI_C1 PHI_MIL integrator_n2
XL2 SUM2 VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC lines
VSUM2 SUM2 VCOM dc 0 ac 1
VFB2 FB2 VCOM 0
VOUT2 OUT2 VCOM 0
IB8 VDDA IBIAS8 0
X8 VDDA VSSA VCOM IBIAS8 SUM8 OUT8 FB8 PHI_RST PHI_C1 PHI_MIL integrator_n8
XL8 SUM8 VCOM VDDA VSSA PHI_SIG PHI_REF PHI_BC lines
VSUM8 SUM8 VCOM dc 0 ac 1
VFB8 FB8 VCOM 0
VOUT8 OUT8 VCOM 0

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*100k
foreach n 2 8
  let total = abs(imag(i(vsum$n)))/omega
  let feedback = abs(imag(i(vfb$n)))/omega
  let c_s_n{$n}_pf = real((total - feedback)*1e12)
  let c_f_n{$n}_pf = real(feedback*1e12)
  print c_s_n{$n}_pf c_f_n{$n}_pf
end
.endc
.end
