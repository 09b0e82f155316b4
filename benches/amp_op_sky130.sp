amp_op: operating point of amp with the output at VCOM, for hand checks on SKY130
* feed the supply, the common mode and the 1 uA bias from VDDA into IBIAS
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u
* hold the non-inverting input at VCOM
VIN INP VCOM dc 0
* close the loop at DC only, so the output sits at VCOM
RFB OUT INN 1G
CFB INN VCOM 1
* instantiate the amplifier
Xdut VDDA VSSA INP INN OUT IBIAS amp
.control
set num_threads=1
* solve the operating point
op
* read the non-inverting input device, the load device M4 and the Miller capacitor, each over all its fingers and units
let gm1_us = @m.xdut.xpair.xm2.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let id1_ua = @m.xdut.xpair.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let gm3_us = @m.xdut.xload.xmout1.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
let cc_ff = (@c.xdut.xmiller.xcm1.c1[capacitance] + @c.xdut.xmiller.xcm2.c1[capacitance])*1e15
print gm1_us id1_ua gm3_us cc_ff
.endc
.end
