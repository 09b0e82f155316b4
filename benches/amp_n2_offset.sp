amp_n2_offset: input-referred offset of amp_n2, the amplifier of integrator_n2, as a unity-gain follower
* feed the supply, the common mode and the 1 uA bias from VDDA into IBIAS
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u
* hold the non-inverting input at VCOM
VIN INP VCOM dc 0
* load the output with 2 pF
CL OUT 0 2p
* instantiate the amplifier as a follower, OUT on INN, with CM1 joined to XM as PHI_MIL does
Xdut VDDA VSSA INP OUT OUT IBIAS XM XM amp_n2
.control
set num_threads=1
* solve the operating point and take the output error as the offset
op
let offset_mv = 1000*(v(OUT)-v(INP))
print offset_mv
.endc
.end
