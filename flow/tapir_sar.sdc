# tapir_sar.sdc: constraints of the SAR logic (rtl/tapir_sar.sv) at the 200 kS/s clock,
# 3.2 MHz (16 clocks a sample, architecture 3). Units: ns and pF (the sky130hd Liberty).
# Read by the stock flow at every step (flow/config.mk) and by flow/timing.tcl on the
# routed block at each corner.
current_design tapir_sar

set period 312.5
# the logic's share of the phase that each port lives in; the block across the port
# (multiplexer, DAC drivers, comparator, or the digital reader of the result) has the rest
set io_pct 0.2

create_clock -name clk -period $period [get_ports clk]

# cmp_clk = deciding & ~clk: the comparator's strobe, high in the second half of each
# deciding clock. It is a clock forwarded to tapir_comp, so it is a generated clock on
# its port: clk inverted through the inverter and the AND gate (combinational, so its
# latency is traced through those gates and never through the register of deciding).
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert \
    [get_ports cmp_clk]

# --- inputs ---
# hold, sel: the channel's configuration pins, set from outside on clk's rising edge
set_input_delay -max [expr {$io_pct * $period}] -clock clk [get_ports {hold sel[*]}]
set_input_delay -min 0 -clock clk [get_ports {hold sel[*]}]
# cmp: the latch decides after cmp_clk rises and holds its decision until the next
# strobe. The comparator may take (1 - io_pct) of the half clock, the logic has the
# rest up to the next rising edge of clk; the decision may move at the strobe itself.
set_input_delay -max [expr {(1.0 - $io_pct) * $period / 2.0}] -clock cmp_clk [get_ports cmp]
set_input_delay -min 0 -clock cmp_clk [get_ports cmp]
# rst_n (tapir_por's POR_N) is asynchronous to clk and is treated so: it drives only
# the reset pins of the two synchroniser flops. Its fall clears them and, through the
# second one's output, every other register at once, with no clock. Its rise lets the
# first flop take its tied-high input on a clock edge; a rise inside that flop's
# recovery or removal window may leave it metastable for one clock, which the second
# flop absorbs (the start comes a clock later at most). No timing relation to clk
# exists on this port, so it is cut here. The synchroniser's output, the internal
# reset of the other 59 registers (57 with NCH = 16, four of them on the falling edge),
# is launched by clk, and its recovery and removal are timed.
set_false_path -from [get_ports rst_n]

# --- outputs ---
# en, trk, rst_top, dac: the multiplexer, the DAC drivers and REFOUT settle in the
# first half clock, before the strobe. The logic gets io_pct of that half clock after
# clk's rising edge; the analog blocks the rest, up to clk's fall. With NCH = 16, en is
# {msel, men}: msel is launched on clk's fall and so has a whole clock to the next.
set_output_delay -max [expr {(1.0 - $io_pct) * $period / 2.0}] -clock clk -clock_fall \
    [get_ports {en[*] trk rst_top dac[*]}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {en[*] trk rst_top dac[*]}]
# data, chan, valid: read by the chip's digital side on the next rising edge
set_output_delay -max [expr {$io_pct * $period}] -clock clk [get_ports {data[*] chan[*] valid}]
set_output_delay -min 0 -clock clk [get_ports {data[*] chan[*] valid}]

# --- environment ---
# every input driven by a kit buffer; every output loads the input inverter pair of
# its block (R4) and about 100 um of wire: 15 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]
# clock jitter and the reference clock's own skew
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# --- on-chip variation: 5 % at both corners, cells and nets, data and clock paths ---
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
