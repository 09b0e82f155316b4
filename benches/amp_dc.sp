amp_dc: open-loop gain, supply current, unity-gain frequency and phase margin of amp
* feed the supply, the common mode and the 1 uA bias from VDDA into IBIAS
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
IB VDDA IBIAS 1u
* drive the non-inverting input at VCOM with the AC stimulus
VIN INP VCOM dc 0 ac 1
* close the loop at DC only, so the output sits at VCOM
RFB OUT INN 1G
CFB INN VCOM 1
* load the output with 2 pF
CL OUT 0 2p
* instantiate the amplifier
Xdut VDDA VSSA INP INN OUT IBIAS amp
.control
set num_threads=1
* solve the operating point and read the supply current
op
let supply_ua = -i(VDD)*1e6
print supply_ua
* sweep the open-loop response
ac dec 40 0.1 1G
let gain = vdb(OUT)
let phase_deg = 180/pi*cph(v(OUT))
* measure the gain at 1 Hz and the phase at unity gain
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase_deg when gain=0
* scale the figures to their units
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180+phase_ugf
print ugf_mhz pm_deg
.endc
.end
