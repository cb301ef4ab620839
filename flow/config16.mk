# flow/config16.mk: the SAR logic's 16-channel variant (rtl/tapir_sar.sv with NCH = 16,
# tapir_mux16's address and enable) in the kit's stock OpenROAD flow on sky130hd. The same
# top, constraints and corners as flow/config.mk, which this file reads; the parameter
# reaches the top through the stock flow's VERILOG_TOP_PARAMS (read_slang -G NCH=16).
# `flow/run.sh flow/config16.mk`, or `bash benches/sar_flow.sh 16`.
include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NICKNAME = tapir_sar16
export VERILOG_TOP_PARAMS = NCH 16
