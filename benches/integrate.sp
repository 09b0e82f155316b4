integrate: reference and signal swings of integrator_n2 and integrator_n8 through one row with its bolometers and lines
* bolometers, T_INT and the DAC output, rs and rcds for the runs that set them
.param rs=145k rcds=145k rb=150k rc=150k
.param vcal=1.65 tint=8u tedge=2n

* supplies, the detector rail and the hardwired code on CAL_OUT
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
VDT VDET 0 3.3
VCAL CAL 0 {vcal}

* One row of controls, bolometers and lines around an integrator. Each edge comes at least 20 ns after
* the one before, and each line leaves the summing node 5 ns before it is parked. The hold capacitors
* are left out, because the charge on the feedback capacitor does not depend on them.
.subckt row VDDA VSSA VCOM VDET CAL SUM OUT PHI_RST PHI_C1 PHI_MIL split=2
.param t1=1u t2={t1+tint/split} t5={t2+1u} t6={t5+1u} t7={t6+tint}
VRST PHI_RST 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)
VMIL PHI_MIL 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t2+20n} 0 {t2+20n+tedge} {vdd})
VC1 PHI_C1 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0 {t5+100n} 0 {t5+100n+tedge} {vdd})

* line switches, B and C in both integrations, CDS in the reference and S in the signal integration
VJBC JBC 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0 {t5+27n} 0 {t5+27n+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
VPBC PBC 0 pwl(0 0 {t2+7n} 0 {t2+7n+tedge} {vdd} {t5+20n} {vdd} {t5+20n+tedge} 0 {t7+7n} 0 {t7+7n+tedge} {vdd})
VJCDS JCDS 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0)
VPCDS PCDS 0 pwl(0 0 {t2+7n} 0 {t2+7n+tedge} {vdd})
VJS JS 0 pwl(0 0 {t5+27n} 0 {t5+27n+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
VPS PS 0 pwl(0 {vdd} {t5+20n} {vdd} {t5+20n+tedge} 0 {t7+7n} 0 {t7+7n+tedge} {vdd})

* bolometers, with a 0 V source to read the current of R_S
RB VDET LB {rb}
RC CAL LC {rc}
VIS LS LSR 0
RS LSR 0 {rs}
RCDS LCDS 0 {rcds}
CLS LS 0 2p
CLCDS LCDS 0 2p
XJB LB SUM JBC VDDA VSSA switch_line
XPB LB VCOM PBC VDDA VSSA switch_line
XJC LC SUM JBC VDDA VSSA switch_line
XPC LC VCOM PBC VDDA VSSA switch_line
XJCDS LCDS SUM JCDS VDDA VSSA switch_line
XPCDS LCDS VCOM PCDS VDDA VSSA switch_line
XJS LS SUM JS VDDA VSSA switch_line
XPS LS VCOM PS VDDA VSSA switch_line
.ends

* each integrator closed by joining OUT and FB, with its own 1 uA bias
IB2 VDDA IBIAS2 1u
X2 VDDA VSSA VCOM IBIAS2 SUM2 OUT2 OUT2 RST2 C12 MIL2 integrator_n2
XROW2 VDDA VSSA VCOM VDET CAL SUM2 OUT2 RST2 C12 MIL2 row split=2
IB8 VDDA IBIAS8 1u
X8 VDDA VSSA VCOM IBIAS8 SUM8 OUT8 OUT8 RST8 C18 MIL8 integrator_n8
XROW8 VDDA VSSA VCOM VDET CAL SUM8 OUT8 RST8 C18 MIL8 row split=8

.control
set num_threads=1
* one row at N = 2 lasts 16 us; the PWL corners are the breakpoints
tran 50n 16u
foreach n 2 8
  * edges of both integrations
  meas tran t_ref when v(rst$n)=1.5 fall=1
  meas tran t_ref_end when v(xrow{$n}.jcds)=1.5 fall=1
  meas tran t_sig when v(rst$n)=1.5 fall=2
  meas tran t_sig_end when v(xrow{$n}.js)=1.5 fall=1

  * held values, read on OUT at the end of each 1 us sample phase
  let t_hold = t_ref_end + 980n
  meas tran v_ref find v(out$n) at=$&t_hold
  let t_hold = t_sig_end + 980n
  meas tran v_sig find v(out$n) at=$&t_hold
  meas tran v_com find v(vcom) at=1u
  let ref_n{$n}_v = v_ref - v_com
  let sig_n{$n}_v = v_sig - v_com
  let diff_n{$n}_mv = 1000*(v_sig - v_ref)
  let ratio_error_n{$n}_pct = 100*((v_ref - v_com)/(v_sig - v_com) - 1)
  print ref_n{$n}_v sig_n{$n}_v diff_n{$n}_mv ratio_error_n{$n}_pct

  * Ramp slope, and lag of the summing node behind VCOM, over the second half of each integration. The
  * lag is taken against VCOM, because the reset before the signal integration has not fully settled.
  let t_a = (t_ref + t_ref_end)/2
  let t_b = t_ref_end - 20n
  let t_m = (t_a + t_b)/2
  meas tran sum_mid find v(sum$n) at=$&t_m
  meas tran out_a find v(out$n) at=$&t_a
  meas tran out_b find v(out$n) at=$&t_b
  let ref_lag_n{$n}_mv = 1000*(sum_mid - v_com)
  let ref_slope_n{$n}_v_us = (out_b - out_a)/(t_b - t_a)/1e6
  let t_a = (t_sig + t_sig_end)/2
  let t_b = t_sig_end - 20n
  let t_m = (t_a + t_b)/2
  meas tran sum_mid find v(sum$n) at=$&t_m
  meas tran out_a find v(out$n) at=$&t_a
  meas tran out_b find v(out$n) at=$&t_b
  let sig_lag_n{$n}_mv = 1000*(sum_mid - v_com)
  let sig_slope_n{$n}_v_us = (out_b - out_a)/(t_b - t_a)/1e6
  print ref_lag_n{$n}_mv ref_slope_n{$n}_v_us sig_lag_n{$n}_mv sig_slope_n{$n}_v_us

  * on-resistance of the S line switch from its drop and current mid-ramp
  meas tran line_mid find v(xrow{$n}.ls) at=$&t_m
  meas tran current_mid find i(v.xrow{$n}.vis) at=$&t_m
  let ron_n{$n}_ohm = (sum_mid - line_mid)/current_mid
  print ron_n{$n}_ohm
end
.endc
.end
