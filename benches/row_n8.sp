row_n8: charge balance, gain balance and memory of integrator_n8 through five rows
.param split=8

* the integrator closed by joining OUT and FB, with its own 1 uA bias
IB VDDA IBIAS8 1u
X8 VDDA VSSA VCOM IBIAS8 SUM8 OUT8 OUT8 RST8 C18 MIL8 integrator_n8
XROW8 VDDA VSSA VCOM VDET SUM8 OUT8 RST8 C18 MIL8 RT8 RB8 ST8 SB8 row

.include $ROOT/benches/row_parts.sp
.end
