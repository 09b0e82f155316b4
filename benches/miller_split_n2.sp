miller_split_n2: CM1/CM2 of integrator_n2, from the open-loop gain with and without CM1
* Between the dominant pole and the unity-gain frequency the open-loop gain is gm1/(w C_M), so the gain with
* PHI_MIL low over the gain with PHI_MIL high is (CM1 + CM2)/CM2 with every stray on X counted.
* One split per deck, because the SG13G2 operating point of more copies does not converge.
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VLO LOW 0 0
* the common mode carries the AC stimulus into both non-inverting inputs
VCM VCOM 0 dc 1.65 ac 1
IBA VDDA IBA 1u
IBB VDDA IBB 1u
* reset closed and C1 in; each summing node held at AC ground and the loop closed at DC only through 1 GOhm
XA VDDA VSSA VCOM IBA SA OA FA VDDA VDDA VDDA integrator_n2
RA OA FA 1G
CA SA 0 1
XB VDDA VSSA VCOM IBB SB OB FB VDDA VDDA LOW integrator_n2
RB OB FB 1G
CB SB 0 1
* CM1's node floats while PHI_MIL is low, so every node gets a 1 TOhm path for the operating point
.option rshunt=1e12 itl1=500
.nodeset v(SA)=1.65 v(SB)=1.65 v(OA)=1.65 v(OB)=1.65
* Start each amplifier near its operating point, without which Newton does not converge on the extracted
* SG13G2 cells. A node set on a net that the run does not have is ignored with a warning.
.nodeset v(xa.xamp_x)=2.7 v(xa.xamp_d1)=2.7 v(xa.xamp_tail)=0.7 v(xa.xm)=2.7 v(xa.x1)=2.7
.nodeset v(xb.xamp_x)=2.7 v(xb.xamp_d1)=2.7 v(xb.xamp_tail)=0.7 v(xb.xm)=2.7 v(xb.x1)=2.7
.control
set num_threads=1
* Solve the operating point on its own first. On the extracted SG13G2 cells the AC sweep's own solution
* lands on a wrong state after its gmin and source stepping fail, and starting from this one it does not.
op
ac lin 1 100k 100k
* the ratio of the gains less one is CM1/CM2, which the hand model's N k - 1 is held against
let ratio = mag(v(OB))/mag(v(OA)) - 1
print ratio
.endc
.end
