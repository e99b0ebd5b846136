* ------------------------------------------------------------------------------
* tsv_path.sp    tier-to-tier channel: routes, landing pads, TSVs
* ------------------------------------------------------------------------------
* Model of the unterminated path for benches only. The ESD diodes need the kit's
* cornerDIO section, which every corner header loads.

* ------------------------------------------------------------------------------
* Routing
* ------------------------------------------------------------------------------
* Minimum-width (0.20 um) Metal2 to Metal5 at 0.103 Ohm per square is 0.515 Ohm/um.
* The 0.20 fF/um is an estimate for mid-level metal at minimum width: area and
* fringe to the layers above and below plus both neighbours at minimum spacing.

.subckt route_section a b vss r=1 c=1f
Xstart a vss cparasitic  c={c/2}
Xwire  a b   Rparasitic  r={r}
Xend   b vss cparasitic  c={c/2}
.ends route_section

* 24 pi sections: with both tiers that is 48 for the path, enough for 480 ps of delay
.subckt route a b vss length=100u
.param r_section = {0.103 * length / 0.2u / 24}
.param c_section = {0.2f * length / 1u / 24}
X1  a   n1  vss route_section r={r_section} c={c_section}
X2  n1  n2  vss route_section r={r_section} c={c_section}
X3  n2  n3  vss route_section r={r_section} c={c_section}
X4  n3  n4  vss route_section r={r_section} c={c_section}
X5  n4  n5  vss route_section r={r_section} c={c_section}
X6  n5  n6  vss route_section r={r_section} c={c_section}
X7  n6  n7  vss route_section r={r_section} c={c_section}
X8  n7  n8  vss route_section r={r_section} c={c_section}
X9  n8  n9  vss route_section r={r_section} c={c_section}
X10 n9  n10 vss route_section r={r_section} c={c_section}
X11 n10 n11 vss route_section r={r_section} c={c_section}
X12 n11 n12 vss route_section r={r_section} c={c_section}
X13 n12 n13 vss route_section r={r_section} c={c_section}
X14 n13 n14 vss route_section r={r_section} c={c_section}
X15 n14 n15 vss route_section r={r_section} c={c_section}
X16 n15 n16 vss route_section r={r_section} c={c_section}
X17 n16 n17 vss route_section r={r_section} c={c_section}
X18 n17 n18 vss route_section r={r_section} c={c_section}
X19 n18 n19 vss route_section r={r_section} c={c_section}
X20 n19 n20 vss route_section r={r_section} c={c_section}
X21 n20 n21 vss route_section r={r_section} c={c_section}
X22 n21 n22 vss route_section r={r_section} c={c_section}
X23 n22 n23 vss route_section r={r_section} c={c_section}
X24 n23 b   vss route_section r={r_section} c={c_section}
.ends route

* ------------------------------------------------------------------------------
* Landing pad with ESD, 150 fF at 0.2 V and tt
* ------------------------------------------------------------------------------

.subckt landing_pad pad vdd vss
Xclamp_up   vdd pad vss diodevdd_2kv
Xclamp_down vdd pad vss diodevss_2kv
Xmetal      pad vss     cparasitic c=97.0f   $ 150 fF less the diodes' 53.0 fF at 0.2 V
.ends landing_pad

* route and landing pad of one tier
.subckt tier_access line pad vdd vss length=100u
Xroute line pad vss route       length={length}
Xpad   pad  vdd vss landing_pad
.ends tier_access

* ------------------------------------------------------------------------------
* TSV, 20 um across and 50 um long
* ------------------------------------------------------------------------------
* The skin ladder keeps 2.7 mOhm at DC and rises to about 8 mOhm at 1 GHz and
* 20 mOhm at 10 GHz. Its 2.5 pH is the copper's internal inductance, so the
* outer inductor of each TSV is 14.6 pH and the total at DC is 17.1 pH.

.subckt tsv_skin a b
Rdc     a  n1 2.7m
Rinner  n1 n2 4.78m
Linner  n1 n2 1.9p      $ corner 400 MHz
Rshell  n2 b  15.1m
Lshell  n2 b  0.6p      $ corner 4 GHz
.ends tsv_skin

* Half the 23.8 fF liner at each end of the TSV. Silicon of 10 Ohm cm with its
* return at the 40 um pitch is 310 Ohm and 33 fF for the whole TSV.
.subckt tsv_liner tsv sub
Cliner     tsv    bulk  11.9f
Rsilicon   bulk   sub   620
Csilicon   bulk   sub   16.5f
.ends tsv_liner

* ------------------------------------------------------------------------------
* One path
* ------------------------------------------------------------------------------
* pad_lower and pad_upper are the TSV's ends, where coupling to neighbours lands.
* The TSV's silicon is the lower tier's substrate. The default route is the row's.

.subckt tsv_path near far pad_lower pad_upper vdd_lower vss_lower vdd_upper vss_upper
+ route_length=531.0u
Xlower      near      pad_lower vdd_lower vss_lower tier_access length={route_length}
Xliner_low  pad_lower vss_lower tsv_liner
Xskin       pad_lower skin      tsv_skin
Ltsv        skin      pad_upper 14.6p
Xliner_up   pad_upper vss_lower tsv_liner
Xupper      far       pad_upper vdd_upper vss_upper tier_access length={route_length}
.ends tsv_path

* ------------------------------------------------------------------------------
* Row of four paths: d2 d3 c d4
* ------------------------------------------------------------------------------
* The TSV inductors sit at this level because K elements need them in one scope.
* The outer neighbours d1 and d5 are quiet and held by their drivers, so their
* 4.0 fF goes to vss and every path in the row carries the same load. The default
* route gives 3.05 dB at 1 GHz and tt into the amplifier input.

.subckt tsv_row4 near_d2 far_d2 near_d3 far_d3 near_c far_c near_d4 far_d4
+ vdd_lower vss_lower vdd_upper vss_upper route_length=531.0u

* lower tier
Xlower_d2 near_d2 bottom_d2 vdd_lower vss_lower tier_access length={route_length}
Xlower_d3 near_d3 bottom_d3 vdd_lower vss_lower tier_access length={route_length}
Xlower_c  near_c  bottom_c  vdd_lower vss_lower tier_access length={route_length}
Xlower_d4 near_d4 bottom_d4 vdd_lower vss_lower tier_access length={route_length}

* TSVs
Xskin_d2  bottom_d2 skin_d2 tsv_skin
Xskin_d3  bottom_d3 skin_d3 tsv_skin
Xskin_c   bottom_c  skin_c  tsv_skin
Xskin_d4  bottom_d4 skin_d4 tsv_skin
Ltsv_d2   skin_d2   top_d2  14.6p
Ltsv_d3   skin_d3   top_d3  14.6p
Ltsv_c    skin_c    top_c   14.6p
Ltsv_d4   skin_d4   top_d4  14.6p

* liners
Xliner_bottom_d2 bottom_d2 vss_lower tsv_liner
Xliner_bottom_d3 bottom_d3 vss_lower tsv_liner
Xliner_bottom_c  bottom_c  vss_lower tsv_liner
Xliner_bottom_d4 bottom_d4 vss_lower tsv_liner
Xliner_top_d2    top_d2    vss_lower tsv_liner
Xliner_top_d3    top_d3    vss_lower tsv_liner
Xliner_top_c     top_c     vss_lower tsv_liner
Xliner_top_d4    top_d4    vss_lower tsv_liner

* neighbour coupling, 4.0 fF split over both ends, 4.5 pH mutual
Cbottom_d1_d2 bottom_d2 vss_lower 2.0f
Cbottom_d2_d3 bottom_d2 bottom_d3 2.0f
Cbottom_d3_c  bottom_d3 bottom_c  2.0f
Cbottom_c_d4  bottom_c  bottom_d4 2.0f
Cbottom_d4_d5 bottom_d4 vss_lower 2.0f
Ctop_d1_d2    top_d2    vss_lower 2.0f
Ctop_d2_d3    top_d2    top_d3    2.0f
Ctop_d3_c     top_d3    top_c     2.0f
Ctop_c_d4     top_c     top_d4    2.0f
Ctop_d4_d5    top_d4    vss_lower 2.0f
Kd2_d3        Ltsv_d2   Ltsv_d3   0.308   $ 4.5 pH over 14.6 pH
Kd3_c         Ltsv_d3   Ltsv_c    0.308
Kc_d4         Ltsv_c    Ltsv_d4   0.308

* upper tier
Xupper_d2 far_d2 top_d2 vdd_upper vss_upper tier_access length={route_length}
Xupper_d3 far_d3 top_d3 vdd_upper vss_upper tier_access length={route_length}
Xupper_c  far_c  top_c  vdd_upper vss_upper tier_access length={route_length}
Xupper_d4 far_d4 top_d4 vdd_upper vss_upper tier_access length={route_length}
.ends tsv_row4
