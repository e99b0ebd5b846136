# ------------------------------------------------------------------------------
# power.tcl    typical power of the serialiser and deserialiser
# ------------------------------------------------------------------------------
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_RESULTS)/6_final.sdc
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------
# Registers by name, then the logic of their data inputs back to other registers
# or ports, which holds the lanes' 2:1 and rotation muxes.
proc registers {patterns} {
    set found {}
    foreach pattern $patterns {
        set cells [get_cells -quiet $pattern]
        if {[llength $cells] == 0} {
            error "no register matches $pattern"
        }
        set found [concat $found $cells]
    }
    return $found
}

proc data_logic {flops} {
    set pins {}
    foreach flop $flops {
        lappend pins [get_pins -of_objects $flop -filter "direction == input && name == D"]
    }
    set storage [all_registers -cells]
    set logic {}
    foreach cell [get_fanin -to $pins -flat -only_cells] {
        # a cone that reaches a port also returns the top instance, which has no name
        if {[get_full_name $cell] ne "" && [lsearch -exact $storage $cell] < 0} {
            lappend logic $cell
        }
    }
    return $logic
}

# Buffers and inverters from a clock port to its registers, and the registers
proc clock_tree {port} {
    set buffers {}
    set sinks {}
    set nets [list [get_nets $port]]
    while {[llength $nets] > 0} {
        set next {}
        foreach net $nets {
            foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
                set cell [get_cells -of_objects $pin]
                set master [get_lib_cells -of_objects $cell]
                if {[get_property $master is_buffer] || [get_property $master is_inverter]} {
                    lappend buffers $cell
                    set output [get_pins -of_objects $cell -filter "direction == output"]
                    set net [get_nets -quiet -of_objects $output]
                    if {[llength $net] > 0} {
                        lappend next $net
                    }
                } else {
                    lappend sinks $cell
                }
            }
        }
        set nets $next
    }
    return [list $buffers $sinks]
}

# ------------------------------------------------------------------------------
# Activity of PRBS data
# ------------------------------------------------------------------------------
# Power is computed once before the activities are set. Set first, they gave
# every register of the tier some fifty times its clock power (0.8 mW for a
# flop of 25 fJ a clock edge at 250 MHz), and set after, each register keeps
# its Liberty figures.
report_power -digits 6

# Every payload bit is random, so a register toggles with probability one half
# each time it takes a new bit: every 250 MHz cycle for the tree's and the
# demux's groups, every word for the words.
proc activity {cells clock value} {
    if {[llength $cells] > 0} {
        set_power_activity -clock [get_clocks $clock] -activity $value \
            -pins [get_pins -of_objects $cells -filter "direction == output"]
    }
}

if {$::env(FLOW_TIER) == "towstack_tx"} {
    set clock    ck250
    set group    serializer
    set counted  [registers {u_serializer.tree_d* u_serializer.upper*}]
    set ports    [get_ports tree_d*]
    activity [registers {u_serializer.tree_d*}] ck250 0.5
    activity [registers {u_serializer.upper* words*}] ck250 0.25
    activity [registers {word_clk$_DFF* word_select$_DFF*}] ck250 1.0
} else {
    set clock    rx_ck250
    set group    deserializer
    set counted  [registers {u_datapath.group* u_datapath.history* u_datapath.aligned*
                             u_datapath.logical* u_datapath.rx_data*}]
    set ports    {}
    set_power_activity -clock [get_clocks rx_ck250] -activity 0.5 -input_ports [get_ports demux_q*]
    activity [registers {u_datapath.group* u_datapath.history*}] rx_ck250 0.5
    activity [registers {u_datapath.aligned* u_datapath.logical* u_datapath.rx_data*}] rx_ck250 0.25
    activity [registers {u_datapath.rx_word_clk$_DFF*}] rx_ck250 1.0
}

# Port buffers of tree_d belong to the serialiser
set port_buffers {}
foreach port $ports {
    foreach pin [get_pins -quiet -of_objects [get_nets [get_full_name $port]]] {
        if {[get_property $pin direction] == "output"} {
            lappend port_buffers [get_cells -of_objects $pin]
        }
    }
}
set logic [concat [data_logic $counted] $port_buffers]
set logic [lsort -unique $logic]
lassign [clock_tree $clock] buffers sinks

puts "count registers [llength $counted]"
puts "count logic [llength $logic]"
puts "count clock_buffers [llength $buffers]"
puts "count clock_sinks [llength $sinks]"

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
# The clock tree's power is shared among its registers by count, and the
# counted registers take their share.
puts "group registers"
report_power -instances $counted -digits 6
puts "group logic"
report_power -instances $logic -digits 6
puts "group clock_tree"
report_power -instances $buffers -digits 6
