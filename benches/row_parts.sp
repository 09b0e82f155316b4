* Row bench parts, included by row.sp and row_n8.sp with split set to the N of their integrator
* Every row runs the edges of the Timing section, with each hold capacitor joining the output 100 ns after
* its top-plate switch closes, once the hold cell has cleared it. The rows carry R_S = R_CDS of 150k, 140k, 150k,
* 160k and 150k, so the first gives the zero-current V_SIG - V_REF, the second and fourth end near the top
* and the bottom of the output range, and the third and fifth show what each of them leaves behind.
.options klu rshunt=1e12
.param tint=8u tedge=2n
* Length of the reset before the reference and before the signal, and PHI_MIL's level in the reference
* count. The reset before the reference lasts 3 us at every N, because the output must come back from the
* last held value, up to 1.05 V away, on the 5 uA that its output stage sinks. With 1 us a row carried
* 18 to 87 mV into the next one. The studies of the charge budget change these parameters.
.param tref=3u tsig=1u mil=0
.csparam tref={tref}
.csparam tsig={tsig}
.csparam split={split}
.param r0=150k r1=140k r2=150k r3=160k r4=150k

* supplies and the detector rail; CAL_OUT sits at the hardwired code, V_COM
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
VDT VDET 0 3.3

* One row of controls, repeated, with the input unit, the hold capacitors and the bolometers of one
* integrator. A row starts with PHI_RST high in the reset before the reference, which lasts a, and each
* edge comes at least 20 ns after the one before. Each bottom-plate control rises 100 ns after its top-plate
* control, while the hold cell clears the capacitor.
.subckt row VDDA VSSA VCOM VDET SUM OUT PHI_RST PHI_C1 PHI_MIL RS_TOP RS_BOT SS_TOP SS_BOT
.param a={tref} tr={tint/split}
.param b={a + tr + 40n} c={b + tsig} period={c + tint + 40n}
VRST PHI_RST 0 pwl(0 {vdd} {a} {vdd} {a+tedge} 0 {b} 0 {b+tedge} {vdd} {c} {vdd} {c+tedge} 0 {period-tedge} 0 {period} {vdd}) r=0
VMIL PHI_MIL 0 pwl(0 {vdd} {a} {vdd} {a+tedge} {mil*vdd} {b} {mil*vdd} {b+tedge} {vdd} {period} {vdd}) r=0
VTR PHI_TR 0 pwl(0 0 20n 0 {20n+tedge} {vdd} {a+tr} {vdd} {a+tr+tedge} 0 {period} 0) r=0
VSR PHI_SR 0 pwl(0 0 120n 0 {120n+tedge} {vdd} {a+tr+20n} {vdd} {a+tr+20n+tedge} 0 {period} 0) r=0
VTS PHI_TS 0 pwl(0 0 {b+20n} 0 {b+20n+tedge} {vdd} {c+tint} {vdd} {c+tint+tedge} 0 {period} 0) r=0
VSS PHI_SS 0 pwl(0 0 {b+120n} 0 {b+120n+tedge} {vdd} {c+tint+20n} {vdd} {c+tint+20n+tedge} 0 {period} 0) r=0
VSIG PHI_SIG 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0 {b+80n} 0 {b+80n+tedge} {vdd} {period} {vdd}) r=0
VREF PHI_REF 0 pwl(0 0 80n 0 {80n+tedge} {vdd} {b+40n} {vdd} {b+40n+tedge} 0 {period} 0) r=0
VC1 PHI_C1 0 pwl(0 {vdd} 140n {vdd} {140n+tedge} 0 {b+140n} 0 {b+140n+tedge} {vdd} {period} {vdd}) r=0
VBC PHI_BC 0 {vdd}
XIN VDDA VSSA VCOM SUM LS LCDS LB LC PHI_SIG PHI_REF PHI_BC input_unit
XHOLD VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT PHI_TR PHI_SR PHI_TS PHI_SS hold

* bolometers: R_B from VDET and R_C from CAL_OUT, and R_S and R_CDS to ground, set anew for each row
* while their line is parked on VCOM. A source gives each resistance in kOhm, because ngspice takes only
* literal points in the PWL function of a B source.
RB VDET LB 150k
RC VCOM LC 150k
VRS RS 0 pwl(0 {r0/1k} {1*period+300n} {r0/1k} {1*period+300n+1n} {r1/1k} {2*period+300n} {r1/1k} {2*period+300n+1n} {r2/1k} {3*period+300n} {r2/1k} {3*period+300n+1n} {r3/1k} {4*period+300n} {r3/1k} {4*period+300n+1n} {r4/1k} {10*period} {r4/1k})
VRCDS RCDS 0 pwl(0 {r0/1k} {1*period+10n} {r0/1k} {1*period+10n+1n} {r1/1k} {2*period+10n} {r1/1k} {2*period+10n+1n} {r2/1k} {3*period+10n} {r2/1k} {3*period+10n+1n} {r3/1k} {4*period+10n} {r3/1k} {4*period+10n+1n} {r4/1k} {10*period} {r4/1k})
BS LS 0 i=v(LS)/(1k*v(RS))
BCDS LCDS 0 i=v(LCDS)/(1k*v(RCDS))
CLS LS 0 2p
CLCDS LCDS 0 2p
.ends


.control
set num_threads=1
set n = $&split

* timing of a row at this N
let a = tref
let tr = 8u/split
let period = a + tr + 40n + tsig + 8u + 40n

* run five rows; the print step is coarse, because the PWL corners are breakpoints
let tstop = 5*period + 100n
tran 20n $&tstop

* Read each held value across its capacitor 15 ns after its bottom-plate switch has opened, before the
* output moves again, and the output at the instant each count ends, the ideal sample.
let held_ref = v(rb$n) - v(rt$n)
let held_sig = v(sb$n) - v(st$n)
let out_swing = v(out$n) - v(vcom)
foreach k 0 1 2 3 4
  let t_ref = $k*period + a + tr + 35n
  let t_sig = $k*period + a + tr + 40n + tsig + 8u + 35n
  meas tran ref_{$k} find held_ref at=$&t_ref
  meas tran sig_{$k} find held_sig at=$&t_sig
  let diff_{$k} = 1000*(sig_{$k} - ref_{$k})
  let t_ref = $k*period + a + tr
  let t_sig = $k*period + a + tr + 40n + tsig + 8u
  meas tran out_ref_{$k} find out_swing at=$&t_ref
  meas tran out_sig_{$k} find out_swing at=$&t_sig
  let out_diff_{$k} = 1000*(out_sig_{$k} - out_ref_{$k})
end

* zero-current difference, its largest change at both ends of the range, and the memory of each end
let offset_n{$n}_mv = diff_0
let gain_error = abs(diff_1 - diff_0)
if abs(diff_3 - diff_0) > gain_error
  let gain_error = abs(diff_3 - diff_0)
end
let gain_error_n{$n}_mv = gain_error
let memory_n{$n}_mv = abs(diff_2 - diff_4)
let ideal_offset_n{$n}_mv = out_diff_0
let end_high_n{$n}_v = 1.65 + ref_1
let end_low_n{$n}_v = 1.65 + ref_3
print diff_0 diff_1 diff_2 diff_3 diff_4
print out_diff_0 out_diff_1 out_diff_2 out_diff_3 out_diff_4
print offset_n{$n}_mv gain_error_n{$n}_mv memory_n{$n}_mv ideal_offset_n{$n}_mv end_high_n{$n}_v end_low_n{$n}_v
rusage time
.endc
