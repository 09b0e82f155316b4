hold_clear: what the clear leaves of a held value, and how far the held value moves after the count ends
* supplies
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65

* Two cycles, one with OUT at the top of the output range and one at the bottom. Each count ends with
* PHI_TR and PHI_TS falling 20 ns before PHI_SR and PHI_SS, and 380 ns later the next row starts with the
* top-plate controls, which the bottom-plate controls follow 100 ns later.
VOUT OUT 0 pwl(0 2.7 700n 2.7 710n 0.6)
VTR PHI_TR 0 pwl(0 {vdd} 200n {vdd} 202n 0 600n 0 602n {vdd} 1000n {vdd} 1002n 0 1400n 0 1402n {vdd})
VSR PHI_SR 0 pwl(0 {vdd} 220n {vdd} 222n 0 700n 0 702n {vdd} 1020n {vdd} 1022n 0 1500n 0 1502n {vdd})
VTS PHI_TS 0 pwl(0 {vdd} 200n {vdd} 202n 0 600n 0 602n {vdd} 1000n {vdd} 1002n 0 1400n 0 1402n {vdd})
VSS2 PHI_SS 0 pwl(0 {vdd} 220n {vdd} 222n 0 700n 0 702n {vdd} 1020n {vdd} 1022n 0 1500n 0 1502n {vdd})
XH VDDA VSSA VCOM OUT RS_TOP RS_BOT SS_TOP SS_BOT PHI_TR PHI_SR PHI_TS PHI_SS hold

.control
set num_threads=1
option reltol=1e-5
tran 1n 1600n 0 0.5n
let held_rs = v(RS_BOT) - v(RS_TOP)
let held_ss = v(SS_BOT) - v(SS_TOP)

* held value just after each count and 280 ns later, then what is left 100 ns after each top-plate edge
foreach name rs ss
  meas tran {$name}_high find held_{$name} at=240n
  meas tran {$name}_high_late find held_{$name} at=520n
  meas tran {$name}_low find held_{$name} at=1040n
  meas tran {$name}_low_late find held_{$name} at=1320n
  meas tran {$name}_left_high find held_{$name} at=700n
  meas tran {$name}_left_low find held_{$name} at=1500n
end

* highest gate of each clear NMOS while its capacitor tracks or holds, outside the 100 ns of each clear
foreach name r s
  meas tran gate_{$name}_first max v(xh.clr_{$name}) from=0 to=600n
  meas tran gate_{$name}_second max v(xh.clr_{$name}) from=710n to=1400n
  meas tran gate_{$name}_third max v(xh.clr_{$name}) from=1510n to=1600n
  let first = gate_{$name}_first
  let second = gate_{$name}_second
  let third = gate_{$name}_third
  let most = first*(first ge second) + second*(second gt first)
  let gate_{$name}s_v = most*(most ge third) + third*(third gt most)
end
let held_high_v = rs_high
let held_low_v = rs_low

* larger of the two cycles for each capacitor
foreach name rs ss
  let high = abs({$name}_high_late - {$name}_high)
  let low = abs({$name}_low_late - {$name}_low)
  let move_{$name}_mv = 1000*(high*(high ge low) + low*(low gt high))
  let high = abs({$name}_left_high)
  let low = abs({$name}_left_low)
  let clear_{$name}_mv = 1000*(high*(high ge low) + low*(low gt high))
end
print held_high_v held_low_v
print move_rs_mv move_ss_mv
print clear_rs_mv clear_ss_mv
print gate_rs_v gate_ss_v
.endc
.end
