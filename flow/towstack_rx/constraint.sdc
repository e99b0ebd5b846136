# ------------------------------------------------------------------------------
# constraint.sdc    timing of the upper tier's logic
# ------------------------------------------------------------------------------
current_design towstack_rx

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name rx_ck250 -period 4.0  [get_ports rx_ck250]
create_clock -name sb_clk   -period 16.0 [get_ports sb_clk]

# The deserialiser's half register divides the demux's 250 MHz by two, and the
# clock-presence counter's tree starts at the gate after it
set beat_net [get_nets -of_objects [get_pins {beat[2]$_DFF*/CLK}]]
set beat_clk [get_pins -of_objects $beat_net -filter "direction == output"]
create_generated_clock -name rx_word_clk -source [get_ports rx_ck250] -divide_by 2 $beat_clk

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
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# sb_up carries a TSV and a landing pad with ESD at both ends
set_load 0.330 [get_ports sb_up]

# The antenna repair after routing may hang a diode on a net, which counts as a
# load, so the resizer keeps one of Liberty's eight loads free.
set_max_fanout 7 [current_design]

# ------------------------------------------------------------------------------
# Clock crossings
# ------------------------------------------------------------------------------
# Requests, acknowledges and the clock-presence beat cross through two-flop
# synchronisers, and the results they announce are steady for several sb_clk
# periods before they are read. Each crossing is held to one rx_ck250 period.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks sb_clk] -to [get_clocks {rx_ck250 rx_word_clk}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {rx_ck250 rx_word_clk}] -to [get_clocks sb_clk]

# The crossings have no common edge, so they keep no hold check
set_false_path -hold -from [get_clocks sb_clk] -to [get_clocks {rx_ck250 rx_word_clk}]
set_false_path -hold -from [get_clocks {rx_ck250 rx_word_clk}] -to [get_clocks sb_clk]

# The read mux takes the error counts straight from the forwarded clock's
# domain. They read as zero from a check command until its acknowledge has
# crossed and are static otherwise, so the path has one sb_clk period.
set_max_delay 16.0 -ignore_clock_latency -from [get_cells {u_datapath.error_count*}] -to [get_clocks sb_clk]

# The release of sb_rst_n into the receive lanes' synchroniser is asynchronous
# too, and keeps one rx_ck250 period inside the tier after its input budget.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports sb_rst_n] -to [get_clocks rx_ck250]

# rx_rst_n releases the divider and the clock-presence counter together, so the
# counter's first rx_word_clk edge comes an rx_ck250 period after the release and
# the removal check at the release has no edge to hold against.
set_false_path -hold -from [get_clocks rx_ck250] -to [get_clocks rx_word_clk]

# ------------------------------------------------------------------------------
# Word registers
# ------------------------------------------------------------------------------
# Every deserialiser register but the groups, the history, the aligned words and
# the divider loads only where word_edge is high, at every second rx_ck250 edge,
# so paths among them have two periods. The aligned words load on the other edge
# at rotations of 8 and more, so they keep one period.
set word_registers {}
foreach register [get_cells {u_datapath.*$_DFF*}] {
    set name [get_full_name $register]
    if {![string match u_datapath.group* $name] && ![string match u_datapath.history* $name]
        && ![string match u_datapath.aligned* $name]
        && ![string match u_datapath.rx_word_clk* $name]} {
        lappend word_registers $register
    }
}
set_multicycle_path -setup 2 -from $word_registers -to $word_registers
set_multicycle_path -hold  1 -from $word_registers -to $word_registers

# The common rotation changes at a word edge and only during an alignment, whose
# words are dropped for 4 words before they are judged, so its paths into the
# aligned words keep two periods too.
set rotation [get_cells {u_datapath.common_rotation*}]
set aligned  [get_cells {u_datapath.aligned*}]
set_multicycle_path -setup 2 -from $rotation -to $aligned
set_multicycle_path -hold  1 -from $rotation -to $aligned

# ------------------------------------------------------------------------------
# Demux word from the transistors
# ------------------------------------------------------------------------------
# demux_q changes on the falling edge of the demux's 250 MHz and is taken on the
# rising one, 2 ns later. Half of that is the demux's clock to output and wires.
set_input_delay -clock rx_ck250 -clock_fall -max 1.0 [get_ports demux_q*]
set_input_delay -clock rx_ck250 -clock_fall -min 0.0 [get_ports demux_q*]

# ------------------------------------------------------------------------------
# Sideband from the lower tier
# ------------------------------------------------------------------------------
# sb_down and sb_rst_n change where sb_clk falls and are taken where it rises,
# 8 ns later. The lower tier and the TSVs have half of it.
set_input_delay -clock sb_clk -clock_fall -max 4.0 [get_ports {sb_down sb_rst_n}]
set_input_delay -clock sb_clk -clock_fall -min 0.0 [get_ports {sb_down sb_rst_n}]

# sb_up leaves where sb_clk falls, and the lower tier takes it where it rises
set_output_delay -clock sb_clk -max 4.0 [get_ports sb_up]
set_output_delay -clock sb_clk -min 0.0 [get_ports sb_up]

# ------------------------------------------------------------------------------
# Core and front-end side
# ------------------------------------------------------------------------------
# rx_data changes where rx_word_clk falls and is taken where it rises, one
# rx_ck250 period later. The core's rx_word_clk leaves through a register like
# the data, and the core's setup and wires have 1.5 ns.
set_output_delay -clock rx_ck250 -max 1.5 [get_ports rx_data*]
set_output_delay -clock rx_ck250 -min 0.0 [get_ports rx_data*]

# Trim, cal and the divider reset are static while the front ends or the
# dividers use them, and dout is read through a synchroniser.
set_output_delay -clock sb_clk -max 8.0 [get_ports {fe_cal* fe_trim* rx_div_rstb}]
set_output_delay -clock sb_clk -min 0.0 [get_ports {fe_cal* fe_trim* rx_div_rstb}]
set_input_delay  -clock sb_clk -max 8.0 [get_ports fe_dout*]
set_input_delay  -clock sb_clk -min 0.0 [get_ports fe_dout*]
