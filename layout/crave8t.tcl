# crave8t bitcell layout

# Size the devices (um), keeping any size that the caller has set
if {![info exists access_w]} { set access_w 1.50 }
if {![info exists access_l]} { set access_l 0.30 }
if {![info exists pulldown_w]} { set pulldown_w 0.84 }
if {![info exists pulldown_l]} { set pulldown_l 0.30 }
if {![info exists pullup_w]} { set pullup_w 0.42 }
if {![info exists pullup_l]} { set pullup_l 0.25 }
if {![info exists read_w]} { set read_w 1.00 }
if {![info exists read_l]} { set read_l 0.80 }

# Write to build, unless the caller names another folder
if {![info exists output]} { set output build }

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
set tap_butt 0.29
set tap_gate 0.30
set implant_w 0.38
set implant_encl 0.125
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
# Hold the Q strap's descent in the left gap one li space right of the QB contact pad
set gap_qb [expr {$pc_diff + $cont + $li_encl + 2 * $li_space + 2 * $cont + $tap_space}]
set xl0 $margin
set xl1 [expr {$xl0 + $access_w}]
set xln1 [expr {$xl0 + $pulldown_w}]
set xp0 [expr {max(max($xl1, $xln1) + $gap_left, $xln1 + $gap_qb)}]
set xp1 [expr {$xp0 + $pullup_w}]
# Align the right column on its right edge, with xr0 at the wider device and xra0 at MAR
set xr0 [expr {$xp1 + $gap_right}]
set xr1 [expr {$xr0 + max($access_w, $pulldown_w)}]
set xra0 [expr {$xr1 - $access_w}]
set xrn0 [expr {$xr1 - $pulldown_w}]
# Put the p-tap in the notch beside MNR when the access device leaves room for it
# Butt it to the VSS end of the read stack otherwise, clear of the Q line in the read gap and a tap-to-gate space from MRG
# Compare positions to 1 nm, because sums of grid values carry rounding error
set tolerance 0.001
set ptap_x0 [expr {$xp1 + $pc_pdiff + $cont + $pc_pdiff}]
set notch_tap [expr {$ptap_x0 + $tap_len + $tap_space <= $xrn0 + $tolerance}]
set edge_region [expr {$diff_encl + $cont + $cont_gate}]
if {$notch_tap} {
    set gap_read [expr {2 * $poly_diff + $poly_w}]
    set read_source $edge_region
} else {
    set gap_read [expr {$poly_diff + $poly_w + $poly_tap + $tap_butt}]
    set read_source [expr {max($edge_region, $tap_gate)}]
}
set xd0 [expr {$xr1 + $gap_read}]
set mrg_x0 [expr {$xd0 + $read_source}]
set mrg_x1 [expr {$mrg_x0 + $read_l}]
set mra_x0 [expr {$mrg_x1 + $sd_ext}]
set mra_x1 [expr {$mra_x0 + $read_l}]
set xd1 [expr {$mra_x1 + $edge_region}]
set width [expr {$xd1 + $edge_gap}]

# Derive the rows along y
set shared_region [expr {$cont_gate + $cont + $diff_encl + $edge_gap}]
set qb_y0 [expr {$nwell_encl + $edge_region}]
set mpl_y1 [expr {$qb_y0 + $pullup_l}]
set mpr_y0 [expr {$mpl_y1 + $cont + 2 * $cont_gate}]
set mpr_y1 [expr {$mpr_y0 + $pullup_l}]
set p_vdd_y0 [expr {($mpl_y1 + $mpr_y0 - $cont) / 2.0}]

# Derive the left column from MNL up
# Drop MNL below MPL, because the left column needs no n-well margin
# Raise a short MNL until the QB contact below its Q strap clears the VDD rail on metal1
# Land VSS on the same row at the left edge, enclosed sideways on metal1, so that it sets no higher floor
set vss_l_y0 [expr {$edge_gap + $diff_encl}]
set vss_l_mcon_x0 [expr {$m1_space / 2.0 + $m1_encl_dir}]
set vss_l_mcon_y0 [expr {$rail_w + $m1_space + $m1_encl}]
set q_l_low [expr {$vss_l_mcon_y0 + $cont + $li_space}]
set mnl_y0 [expr {max($shared_region, $q_l_low - $cont_gate - $pulldown_l)}]
set mnl_y1 [expr {$mnl_y0 + $pulldown_l}]
set q_l_y0 [expr {$mnl_y1 + $cont_gate}]
# Hold the QB contact one li space below the Q strap of the left column
set qb_pc_y0 [expr {$q_l_y0 - $li_space - $cont}]
set wide_l [expr {max($mnl_y1 + $poly_diff, $qb_pc_y0 + $cont + $pc_diff)}]
set mal_y0 [expr {$wide_l + $sd_ext}]
set mal_y1 [expr {$mal_y0 + $access_l}]
# Narrow the column under a MAL narrower than MNL only one diffusion overhang past MNL
if {$pulldown_w > $access_w} { set wide_l [expr {$mal_y0 - $poly_diff}] }

# Stack the QB wire, the n-tap and the MAL word-line contact in the left gap
# Run the QB line to MPL as a minimum-width wire, so that MAL clears it at any length
# Keep the wire inside both gates' rows, because a step at either end breaks the poly width
set qb_wire_y0 [expr {max($mnl_y0, $qb_y0)}]
set qb_wire_y1 [expr {$qb_wire_y0 + $poly_w}]
# Run the n-tap's implant an implant width alongside MAL's, because the two merge across the gap
set ntap_y1 [expr {max($qb_wire_y1 + $poly_tap + $tap_len, $wide_l + $implant_w - 2 * $implant_encl)}]
set ntap_y0 [expr {$ntap_y1 - $tap_len}]
# Raise the contact 0.12 above the n-tap so that the corners stay 0.19 apart
# Hold its local interconnect one space above the Q strap and the VDD strap
set wl_pc_y0 [expr {max($ntap_y1 + 0.12, max($q_l_y0, $p_vdd_y0) + $cont + $li_space + $li_encl)}]
set v1_off [expr {($via1_w - $cont) / 2.0}]
set wl_v1_y0 [expr {$wl_pc_y0 - $li_encl - $v1_off}]

# Derive the right column from MAR up
set mar_y0 $shared_region
set mar_y1 [expr {$mar_y0 + $access_l}]
set wide_r [expr {$mar_y1 + $sd_ext}]
# Hold MNR one poly space above MPL, because its gate line passes the MPL end cap
set mnr_y0 [expr {max($wide_r + $poly_diff, $mpl_y1 + $poly_space)}]
set mnr_y1 [expr {$mnr_y0 + $pulldown_l}]
# Widen the column for an MNR wider than MAR just clear of the MAR gate
if {$pulldown_w > $access_w} { set wide_r [expr {$mar_y1 + $poly_diff}] }
# Join MPR and MNR with a riser in the right gap, and put the Q contact at the foot of MNR
set q_pc_y0 [expr {$mnr_y0 + $pc_encl_dir}]
set riser_y0 [expr {min($mpr_y0, $mnr_y0)}]
set riser_y1 [expr {max($mpr_y1, $mnr_y1, $q_pc_y0 + $cont + $pc_encl_dir)}]
# Seat the MAR word-line contact on the foot of MAR
set wr_pc_y0 [expr {$mar_y0 + $pc_encl_dir}]

# Fit the read stack, its RWL contact and its end caps into the height
# Keep the MAL word-line pad half a poly space, and its via1 pad a metal1 space off the VSS rail, inside the cell
set read_stack [expr {$poly_space + $endcap + $read_w + $pc_diff + $cont + $pc_encl}]
set wl_top [expr {max($wl_pc_y0 + $cont + $pc_encl + $poly_space / 2.0, $wl_v1_y0 + $via1_w + $m1_space + $rail_w)}]
set height [expr {max($mnr_y1 + $shared_region, $mal_y1 + $shared_region, $read_stack, $mpr_y1 + $edge_region + $nwell_encl, $wl_top)}]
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
rect ndiff $xra0 $edge_gap $xr1 $wide_r
rect ndiff $xrn0 $wide_r $xr1 $top_diff

# Paint the read-stack diffusion
rect ndiff $xd0 $rd_y0 $xd1 $rd_y1

# Paint the n-well
set nwell_x0 [expr {max($xl1, $xln1) + $nwell_ndiff}]
set nwell_x1 [expr {$xp1 + max($nwell_encl, ($nwell_min - $pullup_w) / 2.0)}]
rect nwell $nwell_x0 0 $nwell_x1 $height

# Paint the n-tap beside the pull-ups
set ntap_x1 [expr {$xp0 - $tap_space}]
set ntap_x0 [expr {$ntap_x1 - $cont}]
rect nsd $ntap_x0 $ntap_y0 $ntap_x1 $ntap_y1

# Paint the p-tap in the notch of the right column, or at the VSS end of the read stack
if {$notch_tap} {
    rect psd $ptap_x0 [expr {$mnr_y1 + $poly_tap}] [expr {$ptap_x0 + $tap_len}] $top_diff
} else {
    rect psd [expr {$xd0 - $tap_butt}] $rd_y0 $xd0 $rd_y1
}

# Paint the QB gate line (MNL, MPL)
set qb_pc_x0 [expr {$xln1 + $pc_diff}]
rect poly [expr {$xl0 - $endcap}] $mnl_y0 [expr {$qb_pc_x0 + $cont + $pc_encl}] $mnl_y1
rect poly $xln1 $qb_wire_y0 [expr {$xp0 - $poly_diff}] $qb_wire_y1
rect poly [expr {$xp0 - $endcap}] $qb_y0 [expr {$xp1 + $endcap}] $mpl_y1

# Paint the write-access gates (MAL, MAR)
rect poly [expr {$xl0 - $endcap}] $mal_y0 [expr {$xl1 + $endcap}] $mal_y1
rect poly [expr {$xr0 - $endcap}] $mar_y0 [expr {$xr1 + $endcap}] $mar_y1

# Paint the Q gate line (MPR, MNR, MRG)
rect poly [expr {$xp0 - $endcap}] $mpr_y0 [expr {$xp1 + $endcap}] $mpr_y1
set q_pc_x0 [expr {$xp1 + $pc_pdiff}]
rect poly [expr {$xp1 + $poly_diff}] $riser_y0 [expr {$xr0 - $endcap - $poly_space}] $riser_y1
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

# Paint the MAL word-line contact and run its pad down or up to MAL
set wl_pc_x0 [expr {$xl1 + $pc_diff}]
rect poly [expr {$wl_pc_x0 - $pc_encl_dir}] [expr {min($wl_pc_y0 - $pc_encl, $mal_y0)}] [expr {$wl_pc_x0 + $cont + $pc_encl_dir}] [expr {max($wl_pc_y0 + $cont + $pc_encl, $mal_y1)}]
rect poly $xl1 $mal_y0 [expr {$wl_pc_x0 + $cont}] $mal_y1
cut pc $wl_pc_x0 $wl_pc_y0

# Paint the MAR word-line contact below the Q gate line
# Run its pad only up to the MAR end cap, so that a long MAR keeps a poly space to the riser
set wr_pc_x0 [expr {$xr0 - $pc_diff - $cont}]
rect poly [expr {$wr_pc_x0 - $pc_encl}] [expr {$wr_pc_y0 - $pc_encl_dir}] [expr {$xr0 - $endcap}] [expr {$wr_pc_y0 + $cont + $pc_encl_dir}]
cut pc $wr_pc_x0 $wr_pc_y0

# Paint the QB contact beside MNL
rect poly [expr {$qb_pc_x0 - $pc_encl}] [expr {$qb_pc_y0 - $pc_encl_dir}] [expr {$qb_pc_x0 + $cont + $pc_encl}] [expr {$qb_pc_y0 + $cont + $pc_encl_dir}]
cut pc $qb_pc_x0 $qb_pc_y0

# Paint the Q contact in the riser beside the pull-ups
rect poly [expr {$q_pc_x0 - $pc_encl}] [expr {$q_pc_y0 - $pc_encl_dir}] [expr {$q_pc_x0 + $cont + $pc_encl}] [expr {$q_pc_y0 + $cont + $pc_encl_dir}]
cut pc $q_pc_x0 $q_pc_y0


# Place the diffusion contacts of the left column
# Put the Q contact where both devices have diffusion
set inset [expr {$diff_encl + $li_encl}]
set in_l0 [expr {$xl0 + $inset}]
set in_l1 [expr {$xln1 - $diff_encl_dir - $cont}]
set q_l_x0 [expr {min($xl1, $xln1) - $diff_encl_dir - $cont}]
set wbl_y0 [expr {$mal_y1 + $cont_gate}]
set wbl_c1 [expr {$xl1 - $inset - $diff_encl_dir - $cont}]
# Drop the second source or bitline contact when its device is too narrow for two
set two_l [expr {$in_l1 - $in_l0 + $tolerance >= $cont + $cont_space}]
set wbl_c0 [expr {$wbl_c1 - $q_l_x0 + $tolerance >= $cont + $cont_space ? $q_l_x0 : $wbl_c1}]
cut ndc $in_l0 $vss_l_y0
if {$two_l} { cut ndc $in_l1 $vss_l_y0 }
cut ndc $q_l_x0 $q_l_y0
cut ndc $wbl_c0 $wbl_y0
cut ndc $wbl_c1 $wbl_y0

# Place the pull-up and tap contacts
set p_cx [expr {($xp0 + $xp1 - $cont) / 2.0}]
set p_q_y0 [expr {$nwell_encl + $diff_encl}]
set p_qb_y0 [expr {$mpr_y1 + $edge_region - $diff_encl - $cont}]
cut pdc $p_cx $p_q_y0
cut pdc $p_cx $p_vdd_y0
cut pdc $p_cx $p_qb_y0
set ntap_cy0 [expr {($ntap_y0 + $ntap_y1 - $cont) / 2.0}]
cut nsc $ntap_x0 $ntap_cy0
if {$notch_tap} {
    set ptap_cx0 [expr {$ptap_x0 + ($tap_len - $cont) / 2.0}]
    set psc_y0 [expr {$mnr_y1 + $poly_tap + $diff_encl}]
    cut psc $ptap_cx0 $psc_y0
}

# Place the diffusion contacts of the right column and the read stack
# Put the QB contact where both devices have diffusion
set in_r0 [expr {$xrn0 + $diff_encl_dir}]
set in_r1 [expr {$xr1 - $inset - $cont}]
set qb_r_x0 [expr {max($xra0, $xrn0) + $diff_encl_dir}]
set wblb_y0 [expr {$mar_y0 - $cont_gate - $cont}]
set qb_r_y0 [expr {$mnr_y0 - $cont_gate - $cont}]
set vss_r_y0 [expr {$mnr_y1 + $cont_gate}]
set wblb_c0 [expr {$xra0 + $inset + $diff_encl_dir}]
set wblb_c1 [expr {$in_r0 - $wblb_c0 + $tolerance >= $cont + $cont_space ? $in_r0 : $wblb_c0}]
cut ndc $wblb_c0 $wblb_y0
cut ndc $wblb_c1 $wblb_y0
cut ndc $qb_r_x0 $qb_r_y0
cut ndc $in_r0 $vss_r_y0
set two_r [expr {$in_r1 - $in_r0 + $tolerance >= $cont + $mcon_space}]
if {!$two_r} { set in_r1 $in_r0 }
cut ndc $in_r1 $vss_r_y0
set d_vss_x0 [expr {$xd0 + $diff_encl}]
set d_vss_y0 [expr {$rd_y1 - $diff_encl_dir - $cont}]
set d_c1 [expr {$xd1 - $diff_encl - $cont}]
cut ndc $d_vss_x0 $d_vss_y0
# Contact the butted p-tap one contact space below the VSS contact
if {!$notch_tap} {
    set psc_x0 [expr {$xd0 - $diff_encl_dir - $cont}]
    set psc_y0 [expr {$d_vss_y0 - $cont - $cont_space}]
    cut psc $psc_x0 $psc_y0
}

# Set the heights of the metal1 landing contacts
# Land bottom pads above the VDD rail and top pads below the VSS rail
set low_mcon_y0 [expr {$rail_w + $m1_space + $v1_off}]
set high_mcon_y0 [expr {$height - $rail_w - $m1_space - $v1_off - $cont}]
set top_mcon_y0 [expr {$height - $mcon_space / 2.0 - $cont}]
set wblb_mcon_y0 [expr {max($wblb_y0, $low_mcon_y0)}]

# Place the RBL contacts on the low landing row, or at the foot of a raised read stack
set rbl_y0 [expr {max($low_mcon_y0, $rd_y0 + $diff_encl_dir)}]
set rbl_y1 [expr {$rbl_y0 + $cont + $cont_space}]
cut ndc $d_c1 $rbl_y0
cut ndc $d_c1 $rbl_y1

# Paint the local interconnect of VSS
rect locali $vss_l_mcon_x0 [expr {$vss_l_y0 - $li_encl}] [expr {$in_l1 + $cont}] [expr {$vss_l_y0 + $cont + $li_encl}]
rect locali $vss_l_mcon_x0 $vss_l_y0 [expr {$vss_l_mcon_x0 + $cont}] [expr {max($vss_l_y0, $vss_l_mcon_y0) + $cont}]
rect locali [expr {$in_r0 - $li_encl}] [expr {min($vss_r_y0, $top_mcon_y0)}] [expr {$in_r1 + $cont + $li_encl}] [expr {max($vss_r_y0, $top_mcon_y0) + $cont}]
if {$notch_tap} {
    rect locali [expr {$ptap_cx0 - $li_encl}] [expr {min($psc_y0, $top_mcon_y0)}] [expr {$ptap_cx0 + $cont + $li_encl}] [expr {max($psc_y0, $top_mcon_y0) + $cont}]
}

# Paint the local interconnect of Q
# Run it from the left column down the left gap, under the pull-ups and up the right gap
set q_li_x0 [expr {$ntap_x0 - $li_space - $cont}]
set q_li_x2 [expr {$wr_pc_x0 - $li_space - $cont}]
rect locali [expr {$q_l_x0 - $li_encl}] $q_l_y0 [expr {$q_li_x0 + $cont}] [expr {$q_l_y0 + $cont}]
rect locali $q_li_x0 $p_q_y0 [expr {$q_li_x0 + $cont}] [expr {$q_l_y0 + $cont}]
rect locali $q_li_x0 $p_q_y0 [expr {$q_li_x2 + $cont}] [expr {$p_q_y0 + $cont}]
rect locali $q_li_x2 $p_q_y0 [expr {$q_li_x2 + $cont}] [expr {$q_pc_y0 + $cont}]
rect locali $q_li_x2 $q_pc_y0 [expr {$q_pc_x0 + $cont + $li_encl}] [expr {$q_pc_y0 + $cont}]

# Paint the local interconnect of VDD
rect locali $ntap_x0 [expr {min($ntap_cy0 - $li_encl, $p_vdd_y0)}] $ntap_x1 [expr {max($ntap_cy0 + $cont + $li_encl, $p_vdd_y0 + $cont)}]
rect locali $ntap_x0 $p_vdd_y0 [expr {$p_cx + $cont}] [expr {$p_vdd_y0 + $cont}]
rect locali $p_cx [expr {$p_vdd_y0 - $li_encl}] [expr {$p_cx + $cont}] [expr {$p_vdd_y0 + $cont + $li_encl}]

# Paint the local interconnect pads of QB
rect locali $p_cx [expr {min($high_mcon_y0, $p_qb_y0 - $li_encl)}] [expr {$p_cx + $cont}] [expr {max($high_mcon_y0 + $cont, $p_qb_y0 + $cont + $li_encl)}]
rect locali $qb_r_x0 [expr {$qb_r_y0 - $li_encl}] [expr {$qb_r_x0 + $cont}] [expr {$qb_r_y0 + $cont + $li_encl}]
rect locali [expr {$qb_pc_x0 - $li_encl}] $qb_pc_y0 [expr {$qb_pc_x0 + $cont + $li_encl}] [expr {$qb_pc_y0 + $cont}]

# Paint the local interconnect of the word lines
rect locali $wl_pc_x0 [expr {$wl_pc_y0 - $li_encl}] [expr {$wl_pc_x0 + $cont}] [expr {$wl_pc_y0 + $cont + $li_encl}]
rect locali $wr_pc_x0 [expr {$wr_pc_y0 - $li_encl}] [expr {$wr_pc_x0 + $cont}] [expr {$wr_pc_y0 + $cont + $li_encl}]
# Enclose the RWL contact sideways, because the mirrored cell above has its pad 0.31 away
rect locali $rwl_pc_x0 $high_mcon_y0 [expr {$rwl_pc_x0 + $cont}] [expr {$rwl_pc_y0 + $cont}]
rect locali [expr {$rwl_pc_x0 - $li_encl}] $rwl_pc_y0 [expr {$rwl_pc_x0 + $cont + $li_encl}] [expr {$rwl_pc_y0 + $cont}]

# Paint the local interconnect of the bitlines
rect locali [expr {$wbl_c0 - $li_encl}] $wbl_y0 [expr {$wbl_c1 + $cont + $li_encl}] [expr {$wbl_y0 + $cont}]
rect locali $wbl_c1 $high_mcon_y0 [expr {$wbl_c1 + $cont}] [expr {$wbl_y0 + $cont}]
rect locali [expr {$wblb_c0 - $li_encl}] $wblb_y0 [expr {$wblb_c1 + $cont + $li_encl}] [expr {$wblb_mcon_y0 + $cont}]
rect locali $d_c1 [expr {$rbl_y0 - $li_encl}] [expr {$d_c1 + $cont}] [expr {$rbl_y1 + $cont + $li_encl}]
rect locali $d_vss_x0 [expr {$d_vss_y0 - $li_encl}] [expr {$d_vss_x0 + $cont}] [expr {$top_mcon_y0 + $cont}]
if {!$notch_tap} {
    rect locali $psc_x0 [expr {$psc_y0 - $li_encl}] [expr {$d_vss_x0 + $cont}] [expr {$top_mcon_y0 + $cont}]
}
puts "crave8t: devices, contacts and local interconnect painted"

# Place the local-interconnect-to-metal1 contacts
cut mcon $vss_l_mcon_x0 $vss_l_mcon_y0
cut mcon $p_cx $p_vdd_y0
cut mcon $p_cx $high_mcon_y0
cut mcon $qb_r_x0 $qb_r_y0
cut mcon $qb_pc_x0 $qb_pc_y0
cut mcon $wl_pc_x0 [expr {$wl_pc_y0 - $li_encl}]
cut mcon $wr_pc_x0 $wr_pc_y0
cut mcon $rwl_pc_x0 $high_mcon_y0
cut mcon $wbl_c1 $high_mcon_y0
cut mcon $wblb_c0 $wblb_mcon_y0
cut mcon $d_c1 $rbl_y0

# Paint the supply rails on metal1
rect metal1 0 0 $width $rail_w
rect metal1 0 [expr {$height - $rail_w}] $width $height

# Tie the right pull-down source and the p-tap to the VSS rail
set top_pad_y0 [expr {$top_mcon_y0 - $m1_encl}]
set vss_pads [list $in_r0 $in_r1 $d_vss_x0 $d_vss_x0]
if {$notch_tap} { lappend vss_pads $ptap_cx0 $ptap_cx0 }
foreach {xa xb} $vss_pads {
    cut mcon $xa $top_mcon_y0
    cut mcon $xb $top_mcon_y0
    rect metal1 [expr {$xa - $m1_encl_dir}] $top_pad_y0 [expr {$xb + $cont + $m1_encl_dir}] $height
}

# Strap the left pull-down source up to the VSS rail
rect metal1 [expr {$vss_l_mcon_x0 - $m1_encl_dir}] [expr {$vss_l_mcon_y0 - $m1_encl}] [expr {$vss_l_mcon_x0 + $cont + $m1_encl_dir}] $height

# Strap the pull-up source down to the VDD rail
rect metal1 [expr {$p_cx - $m1_encl_dir}] 0 [expr {$p_cx + $cont + $m1_encl_dir}] [expr {$p_vdd_y0 + $cont + $m1_encl}]

# Join the three QB pads on metal1
set wl_v1_x0 [expr {$wl_pc_x0 - $v1_off}]
set qb_m1_x0 [expr {$wl_v1_x0 + $via1_w + $via1_encl + $m1_space}]
set qb_m1_y1 [expr {$top_pad_y0 - $m1_space}]
set qb_m1_y0 [expr {$qb_m1_y1 - $m1_w}]
set qb_pad_y1 [expr {$qb_pc_y0 + $cont + $m1_encl}]
rect metal1 [expr {$p_cx - $m1_encl_dir}] [expr {$high_mcon_y0 - $m1_encl}] [expr {$p_cx + $cont + $m1_encl_dir}] [expr {$high_mcon_y0 + $cont + $m1_encl}]
rect metal1 $qb_m1_x0 $qb_m1_y0 [expr {$qb_r_x0 + $cont + $m1_encl_dir}] $qb_m1_y1
rect metal1 [expr {$qb_r_x0 - $m1_encl_dir}] [expr {$qb_r_y0 - $m1_encl}] [expr {$qb_r_x0 + $cont + $m1_encl_dir}] $qb_m1_y1
rect metal1 $qb_m1_x0 [expr {$qb_pad_y1 - $m1_w}] [expr {$qb_m1_x0 + $m1_w}] $qb_m1_y1
rect metal1 [expr {$qb_pc_x0 - $m1_encl_dir}] [expr {$qb_pc_y0 - $m1_encl}] [expr {$qb_pc_x0 + $cont + $m1_encl_dir}] $qb_pad_y1
rect metal1 $qb_pc_x0 [expr {$qb_pad_y1 - $m1_w}] [expr {$qb_m1_x0 + $m1_w}] $qb_pad_y1

# Stack via1 on the bitline and word-line pads
set wbl_m2_x0 [expr {$wbl_c1 - $v1_off}]
set wblb_m2_x0 [expr {$wblb_c0 - $v1_off}]
set rbl_m2_x0 [expr {$d_c1 - $v1_off}]
set wr_v1_x0 [expr {$wr_pc_x0 - $v1_off}]
set wr_v1_y0 [expr {$wr_pc_y0 - $v1_off}]
set rwl_v1_x0 [expr {$rwl_pc_x0 - $v1_off}]
set rwl_v1_y0 [expr {$high_mcon_y0 - $v1_off}]
via1_pad $wbl_m2_x0 [expr {$high_mcon_y0 - $v1_off}]
via1_pad $wblb_m2_x0 [expr {$wblb_mcon_y0 - $v1_off}]
via1_pad $rbl_m2_x0 [expr {$rbl_y0 - $v1_off}]
via1_pad $wl_v1_x0 $wl_v1_y0
via1_pad $wr_v1_x0 $wr_v1_y0
via1_pad $rwl_v1_x0 $rwl_v1_y0

# Run the bitlines on metal2
rect metal2 $wbl_m2_x0 0 [expr {$wbl_m2_x0 + $via1_w}] $height
rect metal2 $wblb_m2_x0 0 [expr {$wblb_m2_x0 + $via1_w}] $height
rect metal2 $rbl_m2_x0 0 [expr {$rbl_m2_x0 + $via1_w}] $height

# Join the two write word-line contacts and the WWL via2 on metal2
set v2_off [expr {($via2_w - $via1_w) / 2.0}]
set wwl_v2_x0 [expr {$wl_v1_x0 - $v2_off}]
set wl_m2_x0 [expr {$wwl_v2_x0 - $via2_m2_encl}]
set wl_w [expr {$via2_w + 2 * $via2_m3_encl}]
set rwl_y0 [expr {$m3_space / 2.0}]
set wwl_y0 [expr {$rwl_y0 + $wl_w + $m3_space}]
set wwl_v2_y0 [expr {$wwl_y0 + $via2_m3_encl}]
rect metal2 $wl_m2_x0 [expr {min($wr_v1_y0, $wwl_v2_y0)}] [expr {$wwl_v2_x0 + $via2_w + $via2_m2_encl}] [expr {max($wl_v1_y0 + $via1_w, $wwl_v2_y0 + $via2_w)}]
rect metal2 $wl_m2_x0 $wr_v1_y0 [expr {$wr_v1_x0 + $via1_w + $via1_encl}] [expr {$wr_v1_y0 + $via1_w}]

# Drop both word lines to metal3
set rwl_v2_x0 [expr {$rwl_v1_x0 - $v2_off}]
set rwl_v2_y0 [expr {$rwl_y0 + $via2_m3_encl}]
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
