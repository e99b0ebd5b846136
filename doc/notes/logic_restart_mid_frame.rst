Restart in the middle of a sideband frame
=========================================

A bring-up started again while the lower tier was sending the write that starts the
calibration (logic bench, case ``restart_mid_frame``) ended in step 2 with error code 1
(STATUS 0x1E62) instead of a ready link.

Cause: the start resets the upper tier through sb_rst_n for 16 word-clock cycles, but
the sideband master went on with its 26-bit frame. The slave, out of reset after about
nine sb_clk cycles, took the last 1 of the frame's data for a start bit and decoded a
read of address 0x00. Its reply was still running when the RX_ID read of the new
bring-up went down, so that frame was lost and the master gave up after 16 sb_clk
cycles. A frame tail with other bits could as well have been decoded as a write.

Fix: the start also ends the frame in flight. The master returns to idle with sb_down
low on the start, so the upper tier leaves its reset with the line quiet and the first
frame it sees is the RX_ID read. The same case then ends ready with every word compared
end to end.
