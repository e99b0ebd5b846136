# ------------------------------------------------------------------------------
# constraint.sdc    timing of the lower tier's logic
# ------------------------------------------------------------------------------
current_design towstack_tx

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name ck250 -period 4.0 [get_ports ck250]

# word_phase divides the returned 250 MHz by two, and the word registers' tree
# starts at the gate after it (word_root). Synthesis names that net after a
# submodule's port, so the gate is found from one of its registers.
set word_net  [get_nets -of_objects [get_pins {sb_rst_n$_DFF*/CLK}]]
set word_root [get_pins -of_objects $word_net -filter "direction == output"]
create_generated_clock -name word_clk -source [get_ports ck250] -divide_by 2 $word_root

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set core_inputs  [get_ports {psel penable pwrite paddr* pwdata* tx_data*}]
set core_outputs [get_ports {prdata* pready pslverr irq}]
set tsv_outputs  [get_ports {sb_clk sb_rst_n sb_down}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Each sideband line carries a TSV and a landing pad with ESD at both ends
set_load 0.330 $tsv_outputs

# The antenna repair after routing may hang a diode on a net, which counts as a
# load, so the resizer keeps one of Liberty's eight loads free.
set_max_fanout 7 [current_design]

# ------------------------------------------------------------------------------
# Serialiser to the transistor tree
# ------------------------------------------------------------------------------
# tree_d leaves on the rising edge of the returned 250 MHz and the tree's first
# 2:1 stage takes it on the falling edge, 2 ns later. Half a nanosecond of that is
# the stage's setup and the wires to it; the clock's insertion delay counts.
set_output_delay -clock ck250 -clock_fall -max  0.5 [get_ports tree_d*]
set_output_delay -clock ck250 -clock_fall -min -0.2 [get_ports tree_d*]

# ------------------------------------------------------------------------------
# Sideband to the upper tier
# ------------------------------------------------------------------------------
# sb_clk, sb_down and sb_rst_n leave word_clk registers. The data change where
# sb_clk falls and the upper tier takes them where it rises, one word_clk period
# later. Each tier has half of it, the TSVs counted on the upper one, and sb_clk's
# own delay to the upper tier is left out of the budget.
set_output_delay -clock word_clk -max 4.0 [get_ports {sb_clk sb_down sb_rst_n}]
set_output_delay -clock word_clk -min 0.0 [get_ports {sb_clk sb_down sb_rst_n}]

# sb_up leaves the upper tier where sb_clk falls and is taken here where it rises,
# 8 ns later. Its round trip through the TSVs and the upper tier has half of it.
set_input_delay -clock word_clk -max 4.0 [get_ports sb_up]
set_input_delay -clock word_clk -min 0.0 [get_ports sb_up]

# sb_up is taken only where sb_clk rises, a word_clk period after the edge that
# launched it, so its hold check moves back to the edge before.
set_multicycle_path -hold -end 1 -from [get_ports sb_up]

# ------------------------------------------------------------------------------
# Core side
# ------------------------------------------------------------------------------
# The read data and ready follow paddr through a combinational mux, so the bus
# has a quarter of the word period on each side.
set_input_delay  -clock word_clk -max 2.0 $core_inputs
set_input_delay  -clock word_clk -min 0.0 $core_inputs
set_output_delay -clock word_clk -max 2.0 $core_outputs
set_output_delay -clock word_clk -min 0.0 $core_outputs

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n is asynchronous and each clock's synchroniser releases it, so it keeps a
# bound of one ck250 period and no removal check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
