row: charge balance, gain balance and memory of integrator_n2 through five rows
.param split=2

* the integrator closed by joining OUT and FB, with its own 1 uA bias
IB VDDA IBIAS2 1u
X2 VDDA VSSA VCOM IBIAS2 SUM2 OUT2 OUT2 RST2 C12 MIL2 integrator_n2
XROW2 VDDA VSSA VCOM VDET SUM2 OUT2 RST2 C12 MIL2 RT2 RB2 ST2 SB2 row

.include $ROOT/benches/row_parts_dev.sp
.end
