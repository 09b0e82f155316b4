# Column description with an SG13G2 input pair just longer than the kit models allow (10 um)

operating_point:
  vdd: 3.3
  vcom: 1.65
  ibias_ua: 1.0
  t_int_us: 8.0
  c_int_pf: 3.0
  hold_pf: 2.0
  bolometer_kohm: 150.0
  radiated_kohm: 145.0
  line_pf: 2.0
amp:
  sky130A:
    bias_mirror:
      finger_w: 2.0
      l: 5.0
      rows: 4
      units:
      - 2
      - 4
      - 10
    input_pair:
      finger_w: 0.55
      l: 4.5
      rows: 2
      units: 2
    load_mirror:
      finger_w: 4.0
      l: 1.05
      rows: 2
      units:
      - 2
      - 2
    output_stage:
      finger_w: 4.0
      l: 1.05
      rows: 2
      units: 10
    miller_resistor:
      finger_w: 1.0
      l: 4.0
      rows: 2
      units: 2
    miller_comp:
      finger_w: 2.9
      l: 0.5
      rows: 2
      units:
      - 4
      - 4
      - 4
    miller:
      unit_w: 10.75
      unit_l: 10.75
      columns: 2
      rows: 2
  ihp-sg13g2:
    bias_mirror:
      finger_w: 2.0
      l: 5.0
      rows: 4
      units:
      - 2
      - 4
      - 10
    input_pair:
      finger_w: 1.1
      l: 10.05
      rows: 2
      units: 2
    load_mirror:
      finger_w: 8.0
      l: 0.7
      rows: 2
      units:
      - 2
      - 2
    output_stage:
      finger_w: 8.0
      l: 0.7
      rows: 2
      units: 10
    miller_resistor:
      finger_w: 1.0
      l: 6.0
      rows: 2
      units: 2
    miller_comp:
      finger_w: 2.9
      l: 0.55
      rows: 2
      units:
      - 4
      - 4
      - 4
    miller:
      unit_w: 13.0
      unit_l: 13.0
      columns: 2
      rows: 2

resistor:
  sky130A: {unit_w: 0.69, unit_l: 7.9}
  ihp-sg13g2: {unit_w: 0.5, unit_l: 7.6}

summing_node:
  sky130A: {node_pf: 3.28}
  ihp-sg13g2: {node_pf: 3.59}
capacitors:
  split: {n1: [0, 16], n2: [8, 8], n4: [12, 4], n8: [14, 2]}
  sky130A:
    cint: {unit_w: 3.0, unit_l: 28.35, columns: 2, rows: 8}
    chold: {unit_w: 3.0, unit_l: 37.87, columns: 2, rows: 8}
  ihp-sg13g2:
    cint: {unit_w: 3.0, unit_l: 40.43, columns: 2, rows: 8}
    chold: {unit_w: 3.0, unit_l: 54.07, columns: 2, rows: 8}

switches:
  ihp-sg13g2:
    switch_line: {nmos_w: 4.0, pmos_w: 8.0, l: 0.55, columns: 2}
    switch_reset: {nmos_w: 1.0, pmos_w: 2.0, l: 0.55, columns: 2}
    switch_sample: {nmos_w: 1.0, pmos_w: 2.0, l: 0.55, columns: 2}

input_unit:
  ihp-sg13g2:
    logic: {nmos_w: 1.0, pmos_w: 1.0, l: 0.55}
    delay: {nmos_w: 1.0, nmos_l: 7.8, pmos_w: 1.0, pmos_l: 3.6}

hold:
  ihp-sg13g2:
    logic: {nmos_w: 1.0, pmos_w: 1.0, l: 0.55}
    clear: {nmos_w: 4.0, l: 0.55, units: 2}
