amp_op: operating point of amp with the output at VCOM, for hand checks
* feed the supply, the common mode and the 1 uA bias
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u
* close the loop at DC only
VIN INP VCOM dc 0
RFB OUT INN 1G
CFB INN VCOM 1
Xdut VDDA VSSA INP INN OUT IBIAS amp
.control
set num_threads=1
op
* read gm of the non-inverting input device and the Miller capacitance, both over all fingers and units
let gm1_us = @m.xdut.xpair.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let cc_ff = @c.xdut.xcc.c1[capacitance]*1e15
print gm1_us cc_ff
.endc
.end
