cint_ratio: C2/(C1 + C2) and C1 + C2 of every integrating capacitor array, and C_RS against C_SS of the hold array
* hold every top plate at VCOM and drive one bottom plate at a time with 1 V AC
VGND VSSA 0 0
VDRV DRV 0 dc 0 ac 1
* C1 and C2 of each cint cell, one copy for each driven section, with C1's top plate T1 held with SUM
VA1 SA1 0 1.65
XA1 SA1 DRV 0 VSSA cint_n1
VB1 SB1 0 1.65
XB1 SB1 0 DRV VSSA cint_n1
VA2 SA2 0 1.65
XA2 SA2 SA2 DRV 0 VSSA cint_n2
VB2 SB2 0 1.65
XB2 SB2 SB2 0 DRV VSSA cint_n2
VA4 SA4 0 1.65
XA4 SA4 SA4 DRV 0 VSSA cint_n4
VB4 SB4 0 1.65
XB4 SB4 SB4 0 DRV VSSA cint_n4
VA8 SA8 0 1.65
XA8 SA8 SA8 DRV 0 VSSA cint_n8
VB8 SB8 0 1.65
XB8 SB8 SB8 0 DRV VSSA cint_n8
* C_RS and C_SS of the hold array, one copy for each, the other capacitor's plates grounded
VRS TRS 0 1.65
XRS TRS DRV 0 0 VSSA chold
VSS TSS 0 1.65
XSS 0 0 TSS DRV VSSA chold
.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*100e3
* capacitance from the current into each held top plate
let c1_n1 = abs(imag(i(VA1)))/omega
let c2_n1 = abs(imag(i(VB1)))/omega
let c1_n2 = abs(imag(i(VA2)))/omega
let c2_n2 = abs(imag(i(VB2)))/omega
let c1_n4 = abs(imag(i(VA4)))/omega
let c2_n4 = abs(imag(i(VB4)))/omega
let c1_n8 = abs(imag(i(VA8)))/omega
let c2_n8 = abs(imag(i(VB8)))/omega
* ratio error against 1/N and the total, printed once for each cell under one name
let error_pct = 100*(c2_n1/(c1_n1 + c2_n1)*1 - 1)
let total_pf = (c1_n1 + c2_n1)*1e12
print error_pct total_pf
let error_pct = 100*(c2_n2/(c1_n2 + c2_n2)*2 - 1)
let total_pf = (c1_n2 + c2_n2)*1e12
print error_pct total_pf
let error_pct = 100*(c2_n4/(c1_n4 + c2_n4)*4 - 1)
let total_pf = (c1_n4 + c2_n4)*1e12
print error_pct total_pf
let error_pct = 100*(c2_n8/(c1_n8 + c2_n8)*8 - 1)
let total_pf = (c1_n8 + c2_n8)*1e12
print error_pct total_pf
* hold capacitors, each against the other and against 2 pF
let c_rs = abs(imag(i(VRS)))/omega
let c_ss = abs(imag(i(VSS)))/omega
let hold_match_pct = 100*(c_rs - c_ss)/c_ss
print hold_match_pct
let hold_pf = c_rs*1e12
print hold_pf
let hold_pf = c_ss*1e12
print hold_pf
.endc
.end
