# ------------------------------------------------------------------------------
# io.tcl    pin order of the upper tier
# ------------------------------------------------------------------------------
# Port names of a bus
proc bus {name width} {
    set names {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend names "${name}\[$bit\]"
    }
    return $names
}

# Front ends and demux below, core above, in lane order. Left to the placer, the
# pins scattered the lanes' history, and the training search into seen_id
# missed setup behind the long nets that followed.
set_io_pin_constraint -region bottom:* -group -order -pin_names \
    [concat [bus demux_q 72] [bus fe_dout 10] [bus fe_cal 10] [bus fe_trim 50] rx_ck250 rx_div_rstb]
set_io_pin_constraint -region top:* -group -order -pin_names [concat [bus rx_data 128] rx_word_clk]

# Sideband from the lower tier
set_io_pin_constraint -region left:* -pin_names {sb_clk sb_rst_n sb_down sb_up}
