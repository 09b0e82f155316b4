input_gap: shortest non-overlap gap between the SUM and VCOM switches of each line of the input unit
* supplies, the common-mode reference and the 3.3 V detector rail
VDD VDDA 0 {vdd}
VSS VSSA 0 0
VCM VCOM 0 1.65
VDET VDET 0 3.3
* controls with 2 ns edges: PHI_BC over the row, the reference line, then the swap to the signal line
VBC PHI_BC 0 pwl(0 0 20n 0 22n {vdd} 320n {vdd} 322n 0)
VREF PHI_REF 0 pwl(0 0 80n 0 82n {vdd} 160n {vdd} 162n 0)
VSIG PHI_SIG 0 pwl(0 0 160n 0 162n {vdd} 240n {vdd} 242n 0)
* lines of 2 pF with their bolometers, R_B from the detector rail, and the summing node
CS LINE_S 0 2p
RS LINE_S 0 150k
CCDS LINE_CDS 0 2p
RCDS LINE_CDS 0 150k
CB LINE_B 0 2p
RB LINE_B VDET 150k
CC LINE_C 0 2p
RC LINE_C 0 150k
CSUM SUM 0 0.2p
XDUT VDDA VSSA VCOM SUM LINE_S LINE_CDS LINE_B LINE_C PHI_SIG PHI_REF PHI_BC input_unit
.control
set num_threads=1
* a step of 0.5 ns reads each gap within 0.06 ns of a 0.1 ns step in under a third of the time
tran 0.5n 370n
* crossings of mid-supply on the gate nets of each line's two switches
let half = v(VDDA)[0]/2
meas tran s_park_fall when v(xdut.park_s)=half fall=1
meas tran s_join_rise when v(xdut.join_s)=half rise=1
meas tran s_join_fall when v(xdut.join_s)=half fall=1
meas tran s_park_rise when v(xdut.park_s)=half rise=1
meas tran cds_park_fall when v(xdut.park_cds)=half fall=1
meas tran cds_join_rise when v(xdut.join_cds)=half rise=1
meas tran cds_join_fall when v(xdut.join_cds)=half fall=1
meas tran cds_park_rise when v(xdut.park_cds)=half rise=1
meas tran bc_park_fall when v(xdut.park_bc)=half fall=1
meas tran bc_join_rise when v(xdut.join_bc)=half rise=1
meas tran bc_join_fall when v(xdut.join_bc)=half fall=1
meas tran bc_park_rise when v(xdut.park_bc)=half rise=1
* gap as the control rises (VCOM switch opens, SUM switch closes) and as it falls (SUM opens, VCOM closes)
let s_rise_ns = 1e9*(s_join_rise-s_park_fall)
let s_fall_ns = 1e9*(s_park_rise-s_join_fall)
let cds_rise_ns = 1e9*(cds_join_rise-cds_park_fall)
let cds_fall_ns = 1e9*(cds_park_rise-cds_join_fall)
let bc_rise_ns = 1e9*(bc_join_rise-bc_park_fall)
let bc_fall_ns = 1e9*(bc_park_rise-bc_join_fall)
compose gaps values s_rise_ns s_fall_ns cds_rise_ns cds_fall_ns bc_rise_ns bc_fall_ns
let gap_ns = vecmin(gaps)
let longest_ns = vecmax(gaps)
print s_rise_ns s_fall_ns cds_rise_ns cds_fall_ns bc_rise_ns bc_fall_ns
print gap_ns longest_ns
.endc
.end
