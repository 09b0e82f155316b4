miller_split: CM1/CM2 of every split integrator against (N - 1) k, from the open-loop gain with and without CM1
* Between the dominant pole and the unity-gain frequency the open-loop gain is gm1/(w C_M), so the gain with
* PHI_MIL low over the gain with PHI_MIL high is (CM1 + CM2)/CM2 with every stray on X counted.
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VLO LOW 0 0
* the common mode carries the AC stimulus into every non-inverting input
VCM VCOM 0 dc 1.65 ac 1
IB2A VDDA IB2A 1u
IB2B VDDA IB2B 1u
IB4A VDDA IB4A 1u
IB4B VDDA IB4B 1u
IB8A VDDA IB8A 1u
IB8B VDDA IB8B 1u
* reset closed and C1 in; each summing node held at AC ground and the loop closed at DC only through 1 GOhm
X2A VDDA VSSA VCOM IB2A S2A O2A F2A VDDA VDDA VDDA integrator_n2
R2A O2A F2A 1G
C2A S2A 0 1
X2B VDDA VSSA VCOM IB2B S2B O2B F2B VDDA VDDA LOW integrator_n2
R2B O2B F2B 1G
C2B S2B 0 1
X4A VDDA VSSA VCOM IB4A S4A O4A F4A VDDA VDDA VDDA integrator_n4
R4A O4A F4A 1G
C4A S4A 0 1
X4B VDDA VSSA VCOM IB4B S4B O4B F4B VDDA VDDA LOW integrator_n4
R4B O4B F4B 1G
C4B S4B 0 1
X8A VDDA VSSA VCOM IB8A S8A O8A F8A VDDA VDDA VDDA integrator_n8
R8A O8A F8A 1G
C8A S8A 0 1
X8B VDDA VSSA VCOM IB8B S8B O8B F8B VDDA VDDA LOW integrator_n8
R8B O8B F8B 1G
C8B S8B 0 1
.control
set num_threads=1
ac lin 1 100k 100k
* ratio of the gains less one is CM1/CM2; error against (N - 1) k of the hand model
let ratio = mag(v(O2B))/mag(v(O2A)) - 1
let error_pct = 100*(ratio/1.012346 - 1)
print ratio error_pct
let ratio = mag(v(O4B))/mag(v(O4A)) - 1
let error_pct = 100*(ratio/3.111111 - 1)
print ratio error_pct
let ratio = mag(v(O8B))/mag(v(O8A)) - 1
let error_pct = 100*(ratio/7.604938 - 1)
print ratio error_pct
.endc
.end
