# crave8t bitcell layout

# Size the devices (um), keeping any size that the caller has set
if {![info exists access_w]} { set access_w 1.50 }
if {![info exists access_l]} { set access_l 0.30 }
if {![info exists pulldown_w]} { set pulldown_w 0.84 }
if {![info exists pulldown_l]} { set pulldown_l 0.30 }
if {![info exists pullup_w]} { set pullup_w 0.42 }
if {![info exists pullup_l]} { set pullup_l 0.25 }
if {![info exists read_w]} { set read_w 1.00 }
if {![info exists read_l]} { set read_l 0.50 }

# Write to build, unless the caller names another folder
if {![info exists output]} { set output build }

# Refuse an access device narrower than its pull-down, which shares its column
if {$access_w < $pulldown_w} {
    puts "crave8t: error: the access width $access_w um is under the pull-down width $pulldown_w um"
    exit 1
}

# Set the front-end rule values (um)
set cont 0.17
set cont_space 0.17
set cont_gate 0.055
set diff_encl 0.04
set diff_encl_dir 0.06
set sd_ext 0.25
set poly_w 0.15
set poly_space 0.21
set endcap 0.13
set poly_diff 0.075
set poly_tap 0.055
set pc_diff 0.19
set pc_pdiff 0.235
set pc_encl 0.05
set pc_encl_dir 0.08
set nwell_encl 0.18
set nwell_ndiff 0.34
set nwell_min 0.84
set tap_space 0.27
set tap_len 0.42
# Hold diffusion half a diffusion space inside the top and bottom edges, so that the implants stay inside the cell
set edge_gap 0.135

# Set the interconnect rule values (um)
set li_encl 0.08
set li_space 0.17
set mcon_space 0.19
set m1_w 0.14
set m1_space 0.14
set m1_encl 0.03
set m1_encl_dir 0.06
set via1_w 0.26
set via1_encl 0.03
set via2_w 0.28
set via2_m2_encl 0.045
set via2_m3_encl 0.025
set m3_space 0.30
set rail_w 0.17

proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc cut {type x0 y0} {
    global cont
    rect $type $x0 $y0 [expr {$x0 + $cont}] [expr {$y0 + $cont}]
}

proc via1_pad {x0 y0} {
    global via1_w via1_encl
    rect metal1 [expr {$x0 - $via1_encl}] $y0 [expr {$x0 + $via1_w + $via1_encl}] [expr {$y0 + $via1_w}]
    rect via1 $x0 $y0 [expr {$x0 + $via1_w}] [expr {$y0 + $via1_w}]
}

proc pin {name layer x y index use} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# Work on the 5 nm internal grid
load crave8t -silent
units internal
snap internal

# Derive the columns along x
# Order them as the left column (MAL, MNL), the pull-ups, the right column (MAR, MNR) and the read stack (MRG, MRA)
# Turn the read stack on its side, so that its gates run vertically and its width lies along y
set margin [expr {$endcap + $poly_space / 2.0}]
set gap_left [expr {$nwell_ndiff + $nwell_encl + $cont + $tap_space}]
set gap_right [expr {$pc_diff + $cont + $pc_encl + $poly_space + $endcap}]
set gap_read [expr {2 * $poly_diff + $poly_w}]
set xl0 $margin
set xl1 [expr {$xl0 + $access_w}]
set xln1 [expr {$xl0 + $pulldown_w}]
set xp0 [expr {$xl1 + $gap_left}]
set xp1 [expr {$xp0 + $pullup_w}]
set xr0 [expr {$xp1 + $gap_right}]
set xr1 [expr {$xr0 + $access_w}]
set xrn0 [expr {$xr1 - $pulldown_w}]
set xd0 [expr {$xr1 + $gap_read}]
set edge_region [expr {$diff_encl + $cont + $cont_gate}]
set mrg_x0 [expr {$xd0 + $edge_region}]
set mrg_x1 [expr {$mrg_x0 + $read_l}]
set mra_x0 [expr {$mrg_x1 + $sd_ext}]
set mra_x1 [expr {$mra_x0 + $read_l}]
set xd1 [expr {$mra_x1 + $edge_region}]
set width [expr {$xd1 + $edge_gap}]

# Derive the rows along y
set shared_region [expr {$cont_gate + $cont + $diff_encl + $edge_gap}]
set qb_y0 [expr {$nwell_encl + $edge_region}]
# Drop MNL below MPL, because the left column needs no n-well margin
set mnl_y0 $shared_region
set mnl_y1 [expr {$mnl_y0 + $pulldown_l}]
set mpl_y1 [expr {$qb_y0 + $pullup_l}]
# Hold the QB contact one li space below the Q strap of the left column
set qb_pc_y0 [expr {$mnl_y1 + $cont_gate - $li_space - $cont}]
set wide_l [expr {max($mnl_y1 + $poly_diff, $qb_pc_y0 + $cont + $pc_diff)}]
set mal_y0 [expr {$wide_l + $sd_ext}]
set mal_y1 [expr {$mal_y0 + $access_l}]
set mar_y0 $shared_region
set mar_y1 [expr {$mar_y0 + $access_l}]
set wide_r [expr {$mar_y1 + $sd_ext}]
set mnr_y0 [expr {$wide_r + $poly_diff}]
set mnr_y1 [expr {$mnr_y0 + $pulldown_l}]
set mpr_y0 [expr {$mpl_y1 + $cont + 2 * $cont_gate}]
set mpr_y1 [expr {$mpr_y0 + $pullup_l}]
# Fit the read stack, its RWL contact and its end caps into the height
set read_stack [expr {$poly_space + $endcap + $read_w + $pc_diff + $cont + $pc_encl}]
set height [expr {max($mnr_y1 + $shared_region, $mal_y1 + $shared_region, $read_stack, $mpr_y1 + $edge_region + $nwell_encl)}]
set rd_y1 [expr {$height - $poly_space / 2.0 - $pc_encl - $cont - $pc_diff}]
set rd_y0 [expr {$rd_y1 - $read_w}]
puts "crave8t: cell [format %.3f $width] x [format %.3f $height] um"

# Paint the left write-access and pull-down diffusion
set top_diff [expr {$height - $edge_gap}]
rect ndiff $xl0 $edge_gap $xln1 $wide_l
rect ndiff $xl0 $wide_l $xl1 $top_diff

# Paint the pull-up diffusion
rect pdiff $xp0 $nwell_encl $xp1 [expr {$mpr_y1 + $edge_region}]

# Paint the right write-access and pull-down diffusion
rect ndiff $xr0 $edge_gap $xr1 $wide_r
rect ndiff $xrn0 $wide_r $xr1 $top_diff

# Paint the read-stack diffusion
rect ndiff $xd0 $rd_y0 $xd1 $rd_y1

# Paint the n-well
set nwell_x0 [expr {$xl1 + $nwell_ndiff}]
set nwell_x1 [expr {$xp1 + max($nwell_encl, ($nwell_min - $pullup_w) / 2.0)}]
rect nwell $nwell_x0 0 $nwell_x1 $height

# Paint the n-tap beside the pull-ups
set ntap_x1 [expr {$xp0 - $tap_space}]
set ntap_x0 [expr {$ntap_x1 - $cont}]
set ntap_y0 [expr {$mpl_y1 + $poly_tap}]
set ntap_y1 [expr {$ntap_y0 + $tap_len}]
rect nsd $ntap_x0 $ntap_y0 $ntap_x1 $ntap_y1

# Paint the p-tap in the notch of the right column
set q_pc_x0 [expr {$xp1 + $pc_pdiff}]
set ptap_x0 [expr {$q_pc_x0 + $cont + $pc_pdiff}]
if {$ptap_x0 + $tap_len + $tap_space > $xrn0} {
    set notch [format %.3f [expr {$ptap_x0 + $tap_len + $tap_space - $xr0}]]
    puts "crave8t: error: the notch beside MNR is too narrow for the p-tap, make the access device at least $notch um wider than the pull-down"
    exit 1
}
rect psd $ptap_x0 [expr {$mnr_y1 + $poly_tap}] [expr {$ptap_x0 + $tap_len}] $top_diff

# Paint the QB gate line (MNL, MPL)
set qb_pc_x0 [expr {$xln1 + $pc_diff}]
rect poly [expr {$xl0 - $endcap}] $mnl_y0 [expr {$qb_pc_x0 + $cont + $pc_encl}] $mnl_y1
rect poly $xln1 $qb_y0 [expr {$xp1 + $endcap}] $mpl_y1

# Paint the write-access gates (MAL, MAR)
rect poly [expr {$xl0 - $endcap}] $mal_y0 [expr {$xl1 + $endcap}] $mal_y1
rect poly [expr {$xr0 - $endcap}] $mar_y0 [expr {$xr1 + $endcap}] $mar_y1

# Paint the Q gate line (MPR, MNR, MRG)
rect poly [expr {$xp0 - $endcap}] $mpr_y0 [expr {$xp1 + $endcap}] $mpr_y1
rect poly [expr {$xp1 + $poly_diff}] $mpr_y0 [expr {$xr0 - $endcap - $poly_space}] $mnr_y1
rect poly [expr {$xp1 + $poly_diff}] $mnr_y0 [expr {$xr1 + $endcap}] $mnr_y1
# Run it up the read gap and over the read diffusion into MRG
set q_band_y0 [expr {$rd_y1 + $poly_diff}]
set q_band_y1 [expr {$q_band_y0 + $poly_w}]
rect poly [expr {$xr1 + $poly_diff}] $mnr_y0 [expr {$xr1 + $poly_diff + $poly_w}] $q_band_y1
rect poly [expr {$xr1 + $poly_diff}] $q_band_y0 $mrg_x1 $q_band_y1
rect poly $mrg_x0 [expr {$rd_y0 - $endcap}] $mrg_x1 $q_band_y1

# Paint the read-access gate (MRA) with its RWL pad on top
set rwl_pc_x0 [expr {$mra_x0 + $pc_encl_dir}]
set rwl_pc_y0 [expr {$rd_y1 + $pc_diff}]
rect poly $mra_x0 [expr {$rd_y0 - $endcap}] $mra_x1 [expr {$rwl_pc_y0 + $cont + $pc_encl}]
cut pc $rwl_pc_x0 $rwl_pc_y0

# Paint the MAL word-line contact
# Raise it 0.12 above the n-tap so that the corners stay 0.19 apart
set wl_pc_x0 [expr {$xl1 + $pc_diff}]
set wl_pc_y0 [expr {$ntap_y1 + 0.12}]
rect poly [expr {$wl_pc_x0 - $pc_encl_dir}] [expr {$wl_pc_y0 - $pc_encl}] [expr {$wl_pc_x0 + $cont + $pc_encl_dir}] [expr {$wl_pc_y0 + $cont + $pc_encl}]
rect poly $xl1 $mal_y0 [expr {$wl_pc_x0 + $cont}] $mal_y1
cut pc $wl_pc_x0 $wl_pc_y0

# Paint the MAR word-line contact below the Q gate line
set wr_pc_x0 [expr {$xr0 - $pc_diff - $cont}]
set wr_pc_y0 [expr {$mpr_y0 - $poly_space - $pc_encl_dir - $cont}]
rect poly [expr {$wr_pc_x0 - $pc_encl}] [expr {$wr_pc_y0 - $pc_encl_dir}] [expr {$wr_pc_x0 + $cont + $pc_encl}] [expr {$wr_pc_y0 + $cont + $pc_encl_dir}]
rect poly $wr_pc_x0 $mar_y0 $xr0 $mar_y1
cut pc $wr_pc_x0 $wr_pc_y0

# Paint the QB contact in the notch of the left column
rect poly [expr {$qb_pc_x0 - $pc_encl}] [expr {$qb_pc_y0 - $pc_encl_dir}] [expr {$qb_pc_x0 + $cont + $pc_encl}] [expr {$qb_pc_y0 + $cont + $pc_encl_dir}]
cut pc $qb_pc_x0 $qb_pc_y0

# Paint the Q contact beside the pull-ups
set q_pc_y0 [expr {$mnr_y0 + $pc_encl}]
cut pc $q_pc_x0 $q_pc_y0


# Place the diffusion contacts of the left column
set inset [expr {$diff_encl + $li_encl}]
set in_l0 [expr {$xl0 + $inset}]
set in_l1 [expr {$xln1 - $diff_encl_dir - $cont}]
set vss_l_y0 [expr {$mnl_y0 - $cont_gate - $cont}]
set q_l_y0 [expr {$mnl_y1 + $cont_gate}]
set wbl_y0 [expr {$mal_y1 + $cont_gate}]
set wbl_c1 [expr {$xl1 - $inset - $diff_encl_dir - $cont}]
# Drop the second source contact when the pull-down is too narrow for two
set two_l [expr {$in_l1 - $in_l0 >= $cont + $cont_space}]
cut ndc $in_l0 $vss_l_y0
if {$two_l} { cut ndc $in_l1 $vss_l_y0 }
cut ndc $in_l1 $q_l_y0
cut ndc $in_l1 $wbl_y0
cut ndc $wbl_c1 $wbl_y0

# Place the pull-up and tap contacts
set p_cx [expr {($xp0 + $xp1 - $cont) / 2.0}]
set p_q_y0 [expr {$nwell_encl + $diff_encl}]
set p_vdd_y0 [expr {($mpl_y1 + $mpr_y0 - $cont) / 2.0}]
set p_qb_y0 [expr {$mpr_y1 + $edge_region - $diff_encl - $cont}]
cut pdc $p_cx $p_q_y0
cut pdc $p_cx $p_vdd_y0
cut pdc $p_cx $p_qb_y0
set ntap_cy0 [expr {($ntap_y0 + $ntap_y1 - $cont) / 2.0}]
cut nsc $ntap_x0 $ntap_cy0
set ptap_cx0 [expr {$ptap_x0 + ($tap_len - $cont) / 2.0}]
set psc_y0 [expr {$mnr_y1 + $poly_tap + $diff_encl}]
cut psc $ptap_cx0 $psc_y0

# Place the diffusion contacts of the right column and the read stack
set in_r0 [expr {$xrn0 + $diff_encl_dir}]
set in_r1 [expr {$xr1 - $inset - $cont}]
set wblb_y0 [expr {$mar_y0 - $cont_gate - $cont}]
set qb_r_y0 [expr {$mnr_y0 - $cont_gate - $cont}]
set vss_r_y0 [expr {$mnr_y1 + $cont_gate}]
set wblb_c0 [expr {$xr0 + $inset + $diff_encl_dir}]
cut ndc $wblb_c0 $wblb_y0
cut ndc $in_r0 $wblb_y0
cut ndc $in_r0 $qb_r_y0
cut ndc $in_r0 $vss_r_y0
set two_r [expr {$in_r1 - $in_r0 >= $cont + $mcon_space}]
if {!$two_r} { set in_r1 $in_r0 }
cut ndc $in_r1 $vss_r_y0
set d_vss_x0 [expr {$xd0 + $diff_encl}]
set d_vss_y0 [expr {$rd_y1 - $diff_encl_dir - $cont}]
set d_c1 [expr {$xd1 - $diff_encl - $cont}]
cut ndc $d_vss_x0 $d_vss_y0

# Set the heights of the metal1 landing contacts
# Land bottom pads above the VDD rail and top pads below the VSS rail
set v1_off [expr {($via1_w - $cont) / 2.0}]
set low_mcon_y0 [expr {$rail_w + $m1_space + $v1_off}]
set high_mcon_y0 [expr {$height - $rail_w - $m1_space - $v1_off - $cont}]
set top_mcon_y0 [expr {$height - $mcon_space / 2.0 - $cont}]
set vss_l_mcon_y0 [expr {$rail_w + $m1_space + $m1_encl_dir}]
set wblb_mcon_y0 [expr {max($wblb_y0, $low_mcon_y0)}]

# Place the RBL contacts on the low landing row
set rbl_y0 $low_mcon_y0
set rbl_y1 [expr {$rbl_y0 + $cont + $cont_space}]
cut ndc $d_c1 $rbl_y0
cut ndc $d_c1 $rbl_y1

# Paint the local interconnect of VSS
rect locali $in_l0 [expr {$vss_l_y0 - $li_encl}] [expr {$in_l1 + $cont}] [expr {$vss_l_y0 + $cont + $li_encl}]
rect locali $in_l0 $vss_l_y0 [expr {$in_l0 + $cont}] [expr {max($vss_l_y0, $vss_l_mcon_y0) + $cont}]
rect locali [expr {$in_r0 - $li_encl}] [expr {min($vss_r_y0, $top_mcon_y0)}] [expr {$in_r1 + $cont + $li_encl}] [expr {max($vss_r_y0, $top_mcon_y0) + $cont}]
rect locali [expr {$ptap_cx0 - $li_encl}] [expr {min($psc_y0, $top_mcon_y0)}] [expr {$ptap_cx0 + $cont + $li_encl}] [expr {max($psc_y0, $top_mcon_y0) + $cont}]

# Paint the local interconnect of Q
# Run it from the left column down the left gap, under the pull-ups and up the right gap
set q_li_x0 [expr {$ntap_x0 - $li_space - $cont}]
set q_li_x2 [expr {$wr_pc_x0 - $li_space - $cont}]
rect locali [expr {$in_l1 - $li_encl}] $q_l_y0 [expr {$q_li_x0 + $cont}] [expr {$q_l_y0 + $cont}]
rect locali $q_li_x0 $p_q_y0 [expr {$q_li_x0 + $cont}] [expr {$q_l_y0 + $cont}]
rect locali $q_li_x0 $p_q_y0 [expr {$q_li_x2 + $cont}] [expr {$p_q_y0 + $cont}]
rect locali $q_li_x2 $p_q_y0 [expr {$q_li_x2 + $cont}] [expr {$q_pc_y0 + $cont}]
rect locali $q_li_x2 $q_pc_y0 [expr {$q_pc_x0 + $cont + $li_encl}] [expr {$q_pc_y0 + $cont}]

# Paint the local interconnect of VDD
rect locali $ntap_x0 [expr {$ntap_cy0 - $li_encl}] $ntap_x1 [expr {$ntap_cy0 + $cont + $li_encl}]
rect locali $ntap_x0 $p_vdd_y0 [expr {$p_cx + $cont}] [expr {$p_vdd_y0 + $cont}]
rect locali $p_cx [expr {$p_vdd_y0 - $li_encl}] [expr {$p_cx + $cont}] [expr {$p_vdd_y0 + $cont + $li_encl}]

# Paint the local interconnect pads of QB
rect locali $p_cx [expr {min($high_mcon_y0, $p_qb_y0 - $li_encl)}] [expr {$p_cx + $cont}] [expr {max($high_mcon_y0 + $cont, $p_qb_y0 + $cont + $li_encl)}]
rect locali $in_r0 [expr {$qb_r_y0 - $li_encl}] [expr {$in_r0 + $cont}] [expr {$qb_r_y0 + $cont + $li_encl}]
rect locali [expr {$qb_pc_x0 - $li_encl}] $qb_pc_y0 [expr {$qb_pc_x0 + $cont + $li_encl}] [expr {$qb_pc_y0 + $cont}]

# Paint the local interconnect of the word lines
rect locali $wl_pc_x0 [expr {$wl_pc_y0 - $li_encl}] [expr {$wl_pc_x0 + $cont}] [expr {$wl_pc_y0 + $cont + $li_encl}]
rect locali $wr_pc_x0 [expr {$wr_pc_y0 - $li_encl}] [expr {$wr_pc_x0 + $cont}] [expr {$wr_pc_y0 + $cont + $li_encl}]
# Enclose the RWL contact sideways, because the mirrored cell above has its pad 0.31 away
rect locali $rwl_pc_x0 $high_mcon_y0 [expr {$rwl_pc_x0 + $cont}] [expr {$rwl_pc_y0 + $cont}]
rect locali [expr {$rwl_pc_x0 - $li_encl}] $rwl_pc_y0 [expr {$rwl_pc_x0 + $cont + $li_encl}] [expr {$rwl_pc_y0 + $cont}]

# Paint the local interconnect of the bitlines
rect locali [expr {$in_l1 - $li_encl}] $wbl_y0 [expr {$wbl_c1 + $cont + $li_encl}] [expr {$wbl_y0 + $cont}]
rect locali $wbl_c1 $high_mcon_y0 [expr {$wbl_c1 + $cont}] [expr {$wbl_y0 + $cont}]
rect locali [expr {$wblb_c0 - $li_encl}] $wblb_y0 [expr {$in_r0 + $cont + $li_encl}] [expr {$wblb_mcon_y0 + $cont}]
rect locali $d_c1 [expr {$rbl_y0 - $li_encl}] [expr {$d_c1 + $cont}] [expr {$rbl_y1 + $cont + $li_encl}]
rect locali $d_vss_x0 [expr {$d_vss_y0 - $li_encl}] [expr {$d_vss_x0 + $cont}] [expr {$top_mcon_y0 + $cont}]
puts "crave8t: devices, contacts and local interconnect painted"

# Place the local-interconnect-to-metal1 contacts
cut mcon $in_l0 $vss_l_mcon_y0
cut mcon $p_cx $p_vdd_y0
cut mcon $p_cx $high_mcon_y0
cut mcon $in_r0 $qb_r_y0
cut mcon $qb_pc_x0 $qb_pc_y0
cut mcon $wl_pc_x0 [expr {$wl_pc_y0 - $li_encl}]
cut mcon $wr_pc_x0 $wr_pc_y0
cut mcon $rwl_pc_x0 $high_mcon_y0
cut mcon $wbl_c1 $high_mcon_y0
cut mcon $wblb_c0 $wblb_mcon_y0
cut mcon $d_c1 $low_mcon_y0

# Paint the supply rails on metal1
rect metal1 0 0 $width $rail_w
rect metal1 0 [expr {$height - $rail_w}] $width $height

# Tie the right pull-down source and the p-tap to the VSS rail
set top_pad_y0 [expr {$top_mcon_y0 - $m1_encl}]
foreach {xa xb} [list $in_r0 $in_r1 $ptap_cx0 $ptap_cx0 $d_vss_x0 $d_vss_x0] {
    cut mcon $xa $top_mcon_y0
    cut mcon $xb $top_mcon_y0
    rect metal1 [expr {$xa - $m1_encl_dir}] $top_pad_y0 [expr {$xb + $cont + $m1_encl_dir}] $height
}

# Strap the left pull-down source up to the VSS rail
rect metal1 [expr {$in_l0 - $m1_encl}] [expr {$vss_l_mcon_y0 - $m1_encl_dir}] [expr {$in_l0 + $cont + $m1_encl}] $height

# Strap the pull-up source down to the VDD rail
rect metal1 [expr {$p_cx - $m1_encl_dir}] 0 [expr {$p_cx + $cont + $m1_encl_dir}] [expr {$p_vdd_y0 + $cont + $m1_encl}]

# Join the three QB pads on metal1
set wl_v1_x0 [expr {$wl_pc_x0 - $v1_off}]
set qb_m1_x0 [expr {$wl_v1_x0 + $via1_w + $via1_encl + $m1_space}]
set qb_m1_y1 [expr {$top_pad_y0 - $m1_space}]
set qb_m1_y0 [expr {$qb_m1_y1 - $m1_w}]
set qb_pad_y1 [expr {$qb_pc_y0 + $cont + $m1_encl}]
rect metal1 [expr {$p_cx - $m1_encl_dir}] [expr {$high_mcon_y0 - $m1_encl}] [expr {$p_cx + $cont + $m1_encl_dir}] [expr {$high_mcon_y0 + $cont + $m1_encl}]
rect metal1 $qb_m1_x0 $qb_m1_y0 [expr {$in_r0 + $cont + $m1_encl_dir}] $qb_m1_y1
rect metal1 [expr {$in_r0 - $m1_encl_dir}] [expr {$qb_r_y0 - $m1_encl}] [expr {$in_r0 + $cont + $m1_encl_dir}] $qb_m1_y1
rect metal1 $qb_m1_x0 [expr {$qb_pad_y1 - $m1_w}] [expr {$qb_m1_x0 + $m1_w}] $qb_m1_y1
rect metal1 [expr {$qb_pc_x0 - $m1_encl_dir}] [expr {$qb_pc_y0 - $m1_encl}] [expr {$qb_pc_x0 + $cont + $m1_encl_dir}] $qb_pad_y1
rect metal1 $qb_pc_x0 [expr {$qb_pad_y1 - $m1_w}] [expr {$qb_m1_x0 + $m1_w}] $qb_pad_y1

# Stack via1 on the bitline and word-line pads
set wbl_m2_x0 [expr {$wbl_c1 - $v1_off}]
set wblb_m2_x0 [expr {$wblb_c0 - $v1_off}]
set rbl_m2_x0 [expr {$d_c1 - $v1_off}]
set wl_v1_y0 [expr {$wl_pc_y0 - $li_encl - $v1_off}]
set wr_v1_x0 [expr {$wr_pc_x0 - $v1_off}]
set wr_v1_y0 [expr {$wr_pc_y0 - $v1_off}]
set rwl_v1_x0 [expr {$rwl_pc_x0 - $v1_off}]
set rwl_v1_y0 [expr {$high_mcon_y0 - $v1_off}]
via1_pad $wbl_m2_x0 [expr {$high_mcon_y0 - $v1_off}]
via1_pad $wblb_m2_x0 [expr {$wblb_mcon_y0 - $v1_off}]
via1_pad $rbl_m2_x0 [expr {$low_mcon_y0 - $v1_off}]
via1_pad $wl_v1_x0 $wl_v1_y0
via1_pad $wr_v1_x0 $wr_v1_y0
via1_pad $rwl_v1_x0 $rwl_v1_y0

# Run the bitlines on metal2
rect metal2 $wbl_m2_x0 0 [expr {$wbl_m2_x0 + $via1_w}] $height
rect metal2 $wblb_m2_x0 0 [expr {$wblb_m2_x0 + $via1_w}] $height
rect metal2 $rbl_m2_x0 0 [expr {$rbl_m2_x0 + $via1_w}] $height

# Join the two write word-line contacts on metal2
set v2_off [expr {($via2_w - $via1_w) / 2.0}]
set wwl_v2_x0 [expr {$wl_v1_x0 - $v2_off}]
set wl_m2_x0 [expr {$wwl_v2_x0 - $via2_m2_encl}]
rect metal2 $wl_m2_x0 $wr_v1_y0 [expr {$wwl_v2_x0 + $via2_w + $via2_m2_encl}] [expr {$wl_v1_y0 + $via1_w}]
rect metal2 $wl_m2_x0 $wr_v1_y0 [expr {$wr_v1_x0 + $via1_w + $via1_encl}] [expr {$wr_v1_y0 + $via1_w}]

# Drop both word lines to metal3
set wl_w [expr {$via2_w + 2 * $via2_m3_encl}]
set rwl_y0 [expr {$m3_space / 2.0}]
set wwl_y0 [expr {$rwl_y0 + $wl_w + $m3_space}]
set rwl_v2_x0 [expr {$rwl_v1_x0 - $v2_off}]
set rwl_v2_y0 [expr {$rwl_y0 + $via2_m3_encl}]
set wwl_v2_y0 [expr {$wwl_y0 + $via2_m3_encl}]
rect via2 $wwl_v2_x0 $wwl_v2_y0 [expr {$wwl_v2_x0 + $via2_w}] [expr {$wwl_v2_y0 + $via2_w}]
rect metal2 [expr {$rwl_v2_x0 - $via2_m2_encl}] $rwl_v2_y0 [expr {$rwl_v2_x0 + $via2_w + $via2_m2_encl}] [expr {$rwl_v1_y0 + $via1_w}]
rect via2 $rwl_v2_x0 $rwl_v2_y0 [expr {$rwl_v2_x0 + $via2_w}] [expr {$rwl_v2_y0 + $via2_w}]
rect metal3 0 $wwl_y0 $width [expr {$wwl_y0 + $wl_w}]
rect metal3 0 $rwl_y0 $width [expr {$rwl_y0 + $wl_w}]

# Label the ports
pin WWL metal3 [expr {$width / 2.0}] [expr {$wwl_y0 + $wl_w / 2.0}] 1 signal
pin WBL metal2 [expr {$wbl_m2_x0 + $via1_w / 2.0}] [expr {$height / 2.0}] 2 signal
pin WBLB metal2 [expr {$wblb_m2_x0 + $via1_w / 2.0}] [expr {$height / 2.0}] 3 signal
pin RWL metal3 [expr {$width / 2.0}] [expr {$rwl_y0 + $wl_w / 2.0}] 4 signal
pin RBL metal2 [expr {$rbl_m2_x0 + $via1_w / 2.0}] [expr {$height / 2.0}] 5 signal
pin VDD metal1 [expr {$width / 2.0}] [expr {$rail_w / 2.0}] 6 power
pin VSS metal1 [expr {$width / 2.0}] [expr {$height - $rail_w / 2.0}] 7 ground

# Label the storage nodes for the benches
set x [expr {$q_li_x0 + $cont / 2.0}]
set y [expr {$q_l_y0 + $cont / 2.0}]
box values [um $x] [um $y] [um $x] [um $y]
label Q c locali
set x [expr {$p_cx + $cont / 2.0}]
set y [expr {$p_qb_y0 + $cont + $li_encl / 2.0}]
box values [um $x] [um $y] [um $x] [um $y]
label QB c locali

# Write the GDS, then save the layout
# Save last, because saving to a path renames the cell
gds write $output/gds/crave8t.gds
save $output/mag/crave8t.mag
puts "crave8t: wrote $output/mag/crave8t.mag and $output/gds/crave8t.gds"
quit -noprompt
