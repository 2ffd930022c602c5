# katsar_ctrl timing constraints

# Conversion clock, 1.6 MHz from the bench
create_clock -name clk_conv -period 625 [get_ports clk_conv]

# Derate every cell and net delay by 5 %
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's output latch drives dec. A decision is settled within the
# 150 ns budget at vcm after the rising edge, plus 10 ns for the latch and
# its buffer, and holds until the next evaluation.
set_input_delay -clock clk_conv -max 160 [get_ports dec]
set_input_delay -clock clk_conv -min 0 [get_ports dec]

# rst_n, check and clk_sample each enter through a two-stage synchroniser, so
# any phase is safe. The converter benches move them at a rising edge of
# clk_conv, through their pin drivers, and the delays state that. They keep the
# recovery and removal checks of the reset synchroniser in the timing.
set async_inputs [get_ports {rst_n check clk_sample}]
set_input_delay -clock clk_conv -max 10 $async_inputs
set_input_delay -clock clk_conv -min 0 $async_inputs

# Outputs change at a falling edge and drive kit cells on the analog side.
# The DAC takes up to 300 ns of the 312 ns low phase to settle before the next
# rising edge, so every output must arrive within 12.5 ns of the falling edge.
set_output_delay -clock clk_conv -max 300 [all_outputs]
set_output_delay -clock clk_conv -min 0 [all_outputs]
