amp_swing: open-loop gain of amp with its output held at the ends of the column range
* feed the supply, the common mode and the 1 uA bias from VDDA into IBIAS
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u
* drive the non-inverting input at VCOM with the AC stimulus
VIN INP VCOM dc 0 ac 1
* hold the output at VTGT: a slow servo sets INN to VCOM + OUT - VTGT
VTGT TGT 0 1.65
RFB OUT FB 1G
CFB FB 0 1
EFB INN VCOM FB TGT 1
* load the output with 2 pF
CL OUT 0 2p
* instantiate the amplifier
Xdut VDDA VSSA INP INN OUT IBIAS amp
.control
set num_threads=1
* hold the output at 0.6 V and take the gain at 1 Hz
alter VTGT dc=0.6
op
let out_low_v = v(OUT)
print out_low_v
ac lin 1 1 1
let gain_low_db = vdb(OUT)
print gain_low_db
* hold the output at 2.7 V and take the gain at 1 Hz
alter VTGT dc=2.7
op
let out_high_v = v(OUT)
print out_high_v
ac lin 1 1 1
let gain_high_db = vdb(OUT)
print gain_high_db
.endc
.end
