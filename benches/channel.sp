channel: insertion loss at 1 GHz and one-bit pulse response of lane d3
* ------------------------------------------------------------------------------
* channel.sp    insertion loss and pulse response of the channel
* ------------------------------------------------------------------------------
* The ESD diode models come with the corner header's cornerDIO section.

.include circuits/channel/tsv_path.sp
.include circuits/rx/rx_frontend.sp

* supplies, both tiers on one rail
Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdrv}

* ------------------------------------------------------------------------------
* Rows at the sized and the lengthened route
* ------------------------------------------------------------------------------
* The victim's driver output is an ideal source: biased at vdrv/2 for ac, one
* 500 ps bit of 0.4 V with 30 ps edges in transient. Quiet neighbours are held
* at vss by their drivers.

Vd3      near_d3      0 dc {vdrv/2} ac 1 pulse(0 0.4 100p 30p 30p 470p 20n)
Vd3_long near_d3_long 0 dc {vdrv/2} ac 1 pulse(0 0.4 100p 30p 30p 470p 20n)

* routes at the row's default of 531.0 um a tier
Xrow      0 far_d2      near_d3      far_d3      0 far_c      0 far_d4
+         vdd 0 vdd 0 tsv_row4
Xrow_long 0 far_d2_long near_d3_long far_d3_long 0 far_c_long 0 far_d4_long
+         vdd 0 vdd 0 tsv_row4 route_length=709.4u

* ------------------------------------------------------------------------------
* Amplifier inputs, cal low and trim code 16
* ------------------------------------------------------------------------------

Xfe_d2      far_d2      vdd vdrv 0 0 vdd 0 0 0 0 outp_d2      outn_d2      dout_d2      rx_frontend
Xfe_d3      far_d3      vdd vdrv 0 0 vdd 0 0 0 0 outp_d3      outn_d3      dout_d3      rx_frontend
Xfe_c       far_c       vdd vdrv 0 0 vdd 0 0 0 0 outp_c       outn_c       dout_c       rx_frontend
Xfe_d4      far_d4      vdd vdrv 0 0 vdd 0 0 0 0 outp_d4      outn_d4      dout_d4      rx_frontend
Xfe_d2_long far_d2_long vdd vdrv 0 0 vdd 0 0 0 0 outp_d2_long outn_d2_long dout_d2_long rx_frontend
Xfe_d3_long far_d3_long vdd vdrv 0 0 vdd 0 0 0 0 outp_d3_long outn_d3_long dout_d3_long rx_frontend
Xfe_c_long  far_c_long  vdd vdrv 0 0 vdd 0 0 0 0 outp_c_long  outn_c_long  dout_c_long  rx_frontend
Xfe_d4_long far_d4_long vdd vdrv 0 0 vdd 0 0 0 0 outp_d4_long outn_d4_long dout_d4_long rx_frontend

* input capacitance probe, since the route length depends on it
Vprobe    probe 0 dc {vdrv/2} ac 1
Xfe_probe probe vdd vdrv 0 0 vdd 0 0 0 0 outp_probe outn_probe dout_probe rx_frontend

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Run from a control block: ngspice 45 in batch mode drops .meas ac results
* when a .tran follows in the same deck.

* KLU with gmin stepping first, as the lane's front-end decks: nine extracted front
* ends under the default solver take half an hour for the 3 ns pulse
.option klu noopiter
.option noinit
.control
ac dec 50 10meg 100g

* loss at 1 GHz
meas ac source_db      find vdb(near_d3)      at=1e9
meas ac far_db         find vdb(far_d3)       at=1e9
meas ac source_long_db find vdb(near_d3_long) at=1e9
meas ac far_long_db    find vdb(far_d3_long)  at=1e9
let loss_db      = source_db - far_db
let loss_long_db = source_long_db - far_long_db
echo "loss_db = $&loss_db"
echo "loss_long_db = $&loss_long_db"

* amplifier input at 1 GHz
let amp_input = -imag(i(vprobe)) / (2 * pi * frequency)
meas ac amp_input_farad find amp_input at=1e9

* pulse response
tran 1p 3n 0 2p
meas tran pulse_peak_v      max v(far_d3)
meas tran pulse_long_peak_v max v(far_d3_long)
.endc

.end
