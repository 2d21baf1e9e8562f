# make layout runs this in magic with the kit's magicrc; units are microns
cd $::env(LAYOUT_DIR)

# C1's units on plate_thr, out of ten; the schematic's C1_thr has the same m
set threshold_units 7

# pitches and clearances
set track_pitch 0.7
set track_width 0.3
set spine_pitch 1.2
set device_gap 1.3
set jog 0.5
set rail_height 0.6
set row_gap 2.0

# devices, left to right in each row: name l w m {left gate right} and, where given, how far
# the gate's stub runs on past its track; m units of one device are stacked and strapped, so
# they share one column

set bias_nmos {
    {Mdiode 4 0.5 2 {IBIAS IBIAS VSS}}
    {Mfilter 10 0.15 1 {IBIAS VDD nbias}}
    {Mmirror 4 0.5 1 {pbias nbias VSS}}
    {Mdecap_n 10 10 1 {VSS nbias VSS}}
    {Mdecap_i 10 10 1 {VSS IBIAS VSS}}
    {Mdecap_n1 10 10 1 {VSS nbias1 VSS}}
    {Mmirror1 4 0.5 1 {pbias1 nbias1 VSS}}
    {Mfilter1 10 0.15 1 {IBIAS VDD nbias1}}
}
set bias_pmos {
    {Mpdiode 4 0.5 2 {pbias pbias VDD}}
    {Mdecap_p 10 10 1 {VDD pbias VDD}}
    {Mdecap_p1 10 10 1 {VDD pbias1 VDD}}
    {Mpdiode1 4 0.5 2 {pbias1 pbias1 VDD}}
}

# phase generator, clock buffers and flip-flop
set logic_nmos {
    {MXclk1n 0.13 0.15 1 {clk_b CLK VSS}}
    {MXclk2n 0.13 0.3 1 {clk_buf clk_b VSS}}
    {Mfb1_n1 0.13 0.3 1 {fb1 clk_b VSS}}
    {Mfb1_n2 0.13 0.3 1 {fb1 ph2 VSS}}
    {Md1_n 0.13 0.3 1 {d1 fb1 VSS}}
    {Mfb23_n 0.13 0.15 1 {fb23 d1 VSS}}
    {Mds_n 0.13 0.3 1 {ds fb23 VSS}}
    {Msample_n 0.13 0.15 1 {sample ds VSS}}
    {Msample_bn 0.13 0.15 1 {sample_b sample VSS}}
    {Mdp_n1 6 0.15 1 {dp clk_b dp_mid}}
    {Mdp_n2 6 0.15 1 {dp_mid sample_b VSS}}
    {Mph2_n 0.13 0.15 1 {ph2 dp VSS}}
    {Mph2b_n 0.13 0.15 1 {ph2_b ph2 VSS}}
    {xflop.Mrn 0.13 0.15 1 {reset RESETB VSS}}
    {xflop.Mt1n 0.13 0.3 1 {data clk_b master}}
    {xflop.Mk2n 0.13 0.3 1 {master clk_buf keeper_n}}
    {xflop.Mk1n 0.13 0.15 1 {keeper_n master_out VSS}}
    {xflop.Mm1n 0.13 0.3 1 {master_out master master_mid}}
    {xflop.Mm2n 0.13 0.3 1 {master_mid RESETB VSS}}
    {xflop.Mt3n 0.13 0.15 1 {master_out clk_buf slave}}
    {xflop.Mq1n 0.13 0.3 1 {CMP slave VSS}}
    {xflop.Mq2n 0.13 0.3 1 {CMP reset VSS}}
}
set logic_pmos {
    {MXclk1p 0.13 0.3 1 {clk_b CLK VDD}}
    {MXclk2p 0.13 0.6 1 {clk_buf clk_b VDD}}
    {Mfb1_p1 2 0.15 1 {fb1_mid ph2 VDD}}
    {Mfb1_p2 2 0.15 1 {fb1 clk_b fb1_mid}}
    {Md1_p 6 0.15 1 {d1 fb1 VDD}}
    {Mfb23_p 0.13 0.3 1 {fb23 d1 VDD}}
    {Mds_p 6 0.15 1 {ds fb23 VDD}}
    {Msample_p 0.13 0.3 1 {sample ds VDD}}
    {Msample_bp 0.13 0.3 1 {sample_b sample VDD}}
    {Mdp_p1 2 0.15 1 {dp clk_b VDD}}
    {Mdp_p2 2 0.15 1 {dp sample_b VDD}}
    {Mph2_p 0.13 0.3 1 {ph2 dp VDD}}
    {Mph2b_p 0.13 0.3 1 {ph2_b ph2 VDD}}
    {xflop.Mrp 0.13 0.3 1 {reset RESETB VDD}}
    {xflop.Mt1p 0.13 0.3 1 {master clk_buf data}}
    {xflop.Mk2p 0.13 0.3 1 {master clk_b keeper_p}}
    {xflop.Mk1p 0.13 0.3 1 {keeper_p master_out VDD}}
    {xflop.Mm1p 0.13 0.5 1 {master_out master VDD}}
    {xflop.Mm2p 0.13 0.5 1 {master_out RESETB VDD}}
    {xflop.Mt3p 1 0.15 1 {slave clk_b master_out}}
    {xflop.Mreset_slave 1 0.15 1 {slave RESETB VDD}}
    {xflop.Mq1p 0.13 0.5 1 {q_mid reset VDD}}
    {xflop.Mq2p 0.13 0.5 1 {CMP slave q_mid}}
}

# inverters and switches; the input switches come first, so that sample, ph2_b and the input
# lines end before the second stage, and the first inverter sits beside the capacitors, its
# pmos past its starving device and away from the fb1 driver. The dummy's driver stands beside
# the dummy, so that fb1_b follows fb1 with no long wire, and the output gate beside the third
# inverter, so that out3 stays short and off the clock lines.
# The output gate stands on the far side of the third inverter, data's inverter outermost, and
# the third switch next to the third inverter. Every wire of the gate then ends short of in3's
# pins and out3 short of in2's, so no stub of a later stage crosses an earlier stage's track
# in phase. Drawn the other way, data, gate_b and out3 fed back into out3, in3 and in2 with
# loop gains of several, and marginal decisions stopped ngspice
set analog_nmos {
    {Msignal_n 0.13 0.3 1 {VSIG sample plate_thr}}
    {Mthreshold_n 0.13 0.3 1 {VTHR ph2 plate_thr}}
    {Msignal_rest_n 0.13 0.3 1 {VSIG sample plate_rest}}
    {Mrest_n 0.13 0.3 1 {VREST ph2 plate_rest}}
    {Moffset_low 0.13 0.3 1 {VSS sample offset_plate}}
    {Moffset_n 0.13 0.3 1 {TOFF ph2 offset_plate}}
    {Mdata_n 1 0.15 1 {data gate_b VSS}}
    {Mgate_n1 1 0.15 1 {gate_b ph2 gate_mid}}
    {Mgate_n2 1 0.15 1 {gate_mid out3 VSS}}
    {Mstarve3n 4 0.5 4 {bottom3 nbias VSS}}
    {Minv3n 2 2 1 {out3 in3 bottom3}}
    {Mswitch3 0.13 0.3 1 {in3 fb23 out3}}
    {Mstarve2n 4 0.5 8 {bottom2 nbias VSS}}
    {Minv2n 2 2 1 {out2 in2 bottom2}}
    {Mswitch2 0.13 0.3 1 {out2 fb23 in2}}
    {Mfb1b_n 0.13 0.15 1 {fb1_b fb1 VSS}}
    {Mdummy 0.13 0.15 1 {in1 fb1_b in1} 3}
    {Mswitch1 0.13 0.3 1 {in1 fb1 out1}}
    {Minv1n 2 2 1 {out1 in1 bottom1}}
    {Mstarve1n 4 0.5 8 {bottom1 nbias1 VSS}}
}
set analog_pmos {
    {Msignal_p 0.13 0.6 1 {VSIG sample_b plate_thr}}
    {Mthreshold_p 0.13 0.6 1 {VTHR ph2_b plate_thr}}
    {Msignal_rest_p 0.13 0.6 1 {VSIG sample_b plate_rest}}
    {Mrest_p 0.13 0.6 1 {VREST ph2_b plate_rest}}
    {Moffset_p 0.13 0.6 1 {TOFF ph2_b offset_plate}}
    {Mdata_p 1 0.15 1 {data gate_b VDD}}
    {Mgate_p2 1 0.15 1 {gate_b ph2 VDD}}
    {Mgate_p1 1 0.15 1 {gate_b out3 VDD}}
    {Mstarve3p 4 0.5 3 {top3 pbias VDD}}
    {Minv3p 1 0.15 1 {out3 in3 top3}}
    {Mstarve2p 4 0.5 7 {top2 pbias VDD}}
    {Minv2p 1 0.15 1 {out2 in2 top2}}
    {Mfb1b_p 0.13 0.3 1 {fb1_b fb1 VDD}}
    {Mstarve1p 4 0.5 7 {VDD pbias1 top1}}
    {Minv1p 1 0.15 1 {top1 in1 out1}}
}

set ports {VDD VSS IBIAS CLK RESETB VSIG VTHR VREST TOFF CMP}

# nets that switch with the clock keep to their own band of tracks and spine columns; the
# steady bias and input lines sit between the inverter outputs and in1
set clocked {CLK clk_b clk_buf fb1 fb1_b fb1_mid fb23 d1 ds sample sample_b dp dp_mid ph2 ph2_b
    gate_b gate_mid data out3 CMP RESETB reset master slave master_out master_mid q_mid}
set steady {IBIAS nbias nbias1 pbias pbias1 VSIG VTHR VREST TOFF VDD}
set bias_lines {nbias nbias1 pbias pbias1}

# helpers

# nothing is drawn while dry is set, so a row can be measured first
set dry 0

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 pad with a via1 whose metal2 runs on in y
proc pad1 {x y} {
    rect metal1 [expr {$x - 0.155}] [expr {$y - 0.155}] [expr {$x + 0.155}] [expr {$y + 0.155}]
    cut via1 $x $y
}

# via2 and via3 stacked, each landing large enough for the metal area rules
proc pad23 {x y} {
    rect metal2 [expr {$x - 0.155}] [expr {$y - 0.25}] [expr {$x + 0.155}] [expr {$y + 0.25}]
    cut via2 $x $y
    rect metal3 [expr {$x - 0.155}] [expr {$y - 0.25}] [expr {$x + 0.155}] [expr {$y + 0.25}]
    cut via3 $x $y
}

proc pad13 {x y} {
    pad1 $x $y
    pad23 $x $y
}

proc vwire {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# device cells are made once per size; their box comes from a probe at the origin, and
# their contacts from the cell as written, since the generator centres the cell, not the channel
proc device_cell {type l w m topc botc viasd} {
    global cell_box cell_contacts
    set key [list $type $l $w $m $topc $botc $viasd]
    if {[info exists cell_box($key)]} {return $key}
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l m $m nf 1 \
        topc $topc botc $botc viasrc $viasd viadrn $viasd viagate 0 doports 0 polycov [expr {$l >= 1 ? 50 : 100}]]
    load probe_cell
    getcell $name child 0 0 parent 0 0
    identify probe
    set cell_box($key) [list $name {*}[instance list abutment probe]]
    select cell probe
    delete
    load arbwake_comparator
    writeall force $name

    set diff [string index $type 0]diffc
    set layer ""
    set left {}
    set right {}
    set gates {}
    # the generator writes with magscale 1 2, 5 nm to the unit
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}] x1 y1 x2 y2
        if {$layer eq $diff} {
            if {$x1 < 0} {lappend left [list $x1 $y1 $x2 $y2]} else {lappend right [list $x1 $y1 $x2 $y2]}
        } elseif {$layer eq "polycont"} {
            lappend gates [expr {($y1 + $y2) / 2}]
        }
    }
    close $file
    set columns {}
    foreach column [list $left $right] {
        set x [expr {([lindex $column 0 0] + [lindex $column 0 2]) / 2}]
        set ys {}
        foreach r $column {lappend ys [lindex $r 1] [lindex $r 3]}
        lappend columns [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set cell_contacts($key) [list $columns [lsort -real $gates]]
    return $key
}

# rows

# pins are collected as net -> list of {x y side}; side is below or above the channel
# a second landing of one net is keyed NET#WHERE
proc add_pin {net x y side {layer metal1} {beyond 0}} {
    global pins
    set net [lindex [split $net #] 0]
    lappend pins($net) [list $x $y $side $layer $beyond]
}

# one row of devices; nmos hang under the channel with the rail below, pmos stand on it
proc place_row {type devices x0 edge rail_y} {
    global device_gap jog cell_box cell_contacts
    set x $x0
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set up [expr {$type eq "nmos" ? 1 : -1}]
    set side [expr {$type eq "nmos" ? "below" : "above"}]
    foreach device $devices {
        lassign $device name l w m nets beyond
        if {$beyond eq ""} {set beyond 0}
        lassign $nets left gate right
        set long [expr {$l >= 1}]
        set topc [expr {$long || $type eq "nmos"}]
        set botc [expr {$long || $type eq "pmos"}]
        set key [device_cell $type $l $w $m $topc $botc [expr {$long ? 100 : 0}]]
        lassign $cell_box($key) cell bx1 by1 bx2 by2
        lassign $cell_contacts($key) columns gates

        # gate side flush with the channel edge
        set ox [expr {$x - $bx1}]
        set oy [expr {$type eq "nmos" ? $edge - $by2 : $edge - $by1}]
        if {!$::dry} {
            getcell $cell child 0 0 parent $ox $oy
            identify [string map {. _} $name]
        }

        # a device with both ends on one net (the dummy) has them joined on the far side
        # from its gate, and one pin, so its gate stub runs beside that net on one side only
        set joined [expr {!$long && $left eq $right && $left ne $rail}]
        if {$joined} {
            lassign [lindex $columns 0] lx ly1 ly2
            lassign [lindex $columns 1] rx ry1 ry2
            set edge_y [expr {$oy + ($up > 0 ? min($ly1, $ry1) : max($ly2, $ry2))}]
            set bar_y [expr {$edge_y - 0.45 * $up}]
            rect metal1 [expr {$ox + $lx - 0.1}] [expr {min($edge_y, $bar_y)}] [expr {$ox + $rx + 0.1}] [expr {min($edge_y, $bar_y) + 0.2}]
            foreach cx [list $lx $rx] {
                rect metal1 [expr {$ox + $cx - 0.1}] [expr {min($edge_y, $bar_y)}] [expr {$ox + $cx + 0.1}] [expr {max($edge_y, $bar_y)}]
            }
        }

        # gate strap and pin; the pad of a short gate stands 0.3 um off its contact, away from
        # the drain and source metal, to keep a switch's gate from coupling into its ends
        set gate_near [expr {$oy + [lindex $gates [expr {$type eq "nmos" ? "end" : 0}]]}]
        if {[llength $gates] > 1} {
            rect metal1 [expr {$ox - 0.1}] [expr {$oy + [lindex $gates 0]}] [expr {$ox + 0.1}] [expr {$oy + [lindex $gates end]}]
        }
        set gate_pad [expr {$gate_near + ($long || $joined ? 0.1 : 0.45) * $up}]
        rect metal1 [expr {$ox - 0.13}] [expr {min($gate_near, $gate_pad)}] [expr {$ox + 0.13}] [expr {max($gate_near, $gate_pad)}]
        add_pin $gate $ox $gate_pad $side metal1 $beyond

        foreach net [list $left $right] column $columns sign {-1 1} {
            if {$joined && $sign < 0} continue
            lassign $column cx cy1 cy2
            set cx [expr {$ox + $cx}]
            set cy1 [expr {$oy + $cy1}]
            set cy2 [expr {$oy + $cy2}]
            set near [expr {$type eq "nmos" ? $cy2 : $cy1}]
            set far [expr {$type eq "nmos" ? $cy1 : $cy2}]
            if {$long} {
                # metal2 strap on the contact column; a lone narrow contact gets metal1 outward for area
                if {$w < 0.3 && $m == 1} {
                    rect metal1 [expr {min($cx - 0.13, $cx + $sign * 0.48)}] $cy1 [expr {max($cx + 0.13, $cx + $sign * 0.48)}] $cy2
                }
                if {$net eq $rail} {
                    vwire metal2 $cx [expr {$rail_y - 0.2 * $up}] $near
                    pad1 $cx $rail_y
                } else {
                    vwire metal2 $cx $cy1 $cy2
                    add_pin $net $cx $near $side metal2
                }
            } elseif {$net eq $rail} {
                rect metal1 [expr {$cx - 0.13}] [expr {min($rail_y, $cy1)}] [expr {$cx + 0.13}] [expr {max($rail_y, $cy2)}]
            } else {
                # short devices: the pin steps out so three stubs fit
                set px [expr {$cx + $sign * $jog}]
                rect metal1 [expr {min($cx, $px)}] $cy1 [expr {max($cx, $px)}] $cy2
                add_pin $net $px [expr {($cy1 + $cy2) / 2}] $side
            }
        }
        set x [expr {$x + ($bx2 - $bx1) + $device_gap}]
    }
    return $x
}

# channel

# left-edge track assignment in bands from the bottom: out1, the clocked nets, the ground
# track as a shield, the swinging analog nets, the steady lines, in1, the second stage's
# lines between two ground tracks, and offset_plate on top.
# in2, out2 and in3 sit above in1 so that in1's stubs from the rows below do not cross them,
# which fed the third stage back into in1 in phase. Only the first inverter's pmos gate and
# the array's exit still cross them. The keeper's and the sequencer's inner nodes keeper_n and
# ds take the bottom band, so their stubs do not cross master and d1.
# out1 takes the bottom track so that its stubs stay short and do not run beside in1's stubs
# across the channel. in1's stubs cross every track below it, and any coupling to offset_plate
# adds to Cofs, so offset_plate sits where only the first inverter's pmos gate crosses it.
# IBIAS keeps below the ground track, because a bias line beside it bypasses the filter between
# them and carries the inverters' kicks into the reference. The bias lines take a track each,
# with a ground track between them and another under in1. fb23 is packed first in its band,
# which shortens the gate stubs of the second and third switches beside in2 and in3.
proc assign_tracks {spine_x right} {
    global pins clocked steady bias_lines
    set bands {{} {} {} {} {} {} {}}
    foreach net [array names pins] {
        if {$net eq "VSS"} continue
        set xs {}
        foreach pin $pins($net) {lappend xs [lindex $pin 0]}
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        if {$net in {out1 keeper_n ds}} {
            set band 0
        } elseif {$net in $clocked || $net eq "IBIAS"} {
            set band 1
        } elseif {$net eq "in1"} {
            set band 4
        } elseif {$net in {in2 out2 in3}} {
            set band 5
        } elseif {$net eq "offset_plate"} {
            set band 6
        } elseif {$net in $steady} {
            set band 3
        } else {
            set band 2
        }
        lset bands $band [linsert [lindex $bands $band] end [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]
    }
    set vss_x [dict get $spine_x VSS]
    set tracks {}
    set base 0
    set shields 0
    set stage_shield [expr {[llength [lindex $bands 5]] + [llength [lindex $bands 6]] > 0}]
    set top_shield [expr {[llength [lindex $bands 6]] > 0}]
    foreach band $bands shield [list 0 1 0 0 $stage_shield $top_shield 0] {
        set spans [lsort -real -index 1 $band]
        set spans [concat [lmap span $spans {expr {[lindex $span 0] eq "fb23" ? $span : [continue]}}] \
            [lmap span $spans {expr {[lindex $span 0] eq "fb23" ? [continue] : $span}}]]
        set alone [lmap span $spans {expr {[lindex $span 0] in $bias_lines ? $span : [continue]}}]
        set spans [lmap span $spans {expr {[lindex $span 0] in $bias_lines ? [continue] : $span}}]
        set ends {}
        foreach span $spans {
            lassign $span net x1 x2
            set chosen -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 0.9 < $x1} {set chosen $t; break}
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $x2
            } else {
                lset ends $chosen $x2
            }
            dict set tracks $net [list [expr {$base + $chosen}] $x1 $x2]
        }
        incr base [llength $ends]

        set above [lindex [lsearch -inline -index 0 [lindex $bands 4] in1] 2]
        foreach span $alone {
            lassign $span net x1 x2
            dict set tracks $net [list $base $x1 $x2]
            incr base
            set next [lindex $alone [expr {[lsearch -index 0 $alone $net] + 1}] 2]
            if {$next eq ""} {set next $above}
            if {$next eq ""} continue
            dict set tracks VSS#[incr shields] [list $base [expr {min($x1, $vss_x)}] [expr {max($x2, $next)}]]
            incr base
        }
        if {$shield && ![dict exists $tracks VSS]} {
            dict set tracks VSS [list $base $vss_x $right]
            incr base
        } elseif {$shield} {
            set reach [tcl::mathfunc::max {*}[lmap span $band {lindex $span 2}]]
            dict set tracks VSS#[incr shields] [list $base $vss_x $reach]
            incr base
        }
    }
    return [list $tracks $base]
}

proc draw_channel {tracks y0 spine_x} {
    global pins track_pitch track_width
    dict for {net track} $tracks {
        lassign $track index x1 x2
        set y [expr {$y0 + ($index + 0.5) * $track_pitch}]
        rect metal3 [expr {$x1 - 0.2}] [expr {$y - $track_width / 2}] [expr {$x2 + 0.2}] [expr {$y + $track_width / 2}]
        if {![info exists pins($net)]} {set pins($net) {}}
        foreach pin $pins($net) {
            lassign $pin x py side layer beyond
            if {$side eq "below"} {
                if {$layer eq "metal1"} {pad1 $x $py}
                vwire metal2 $x [expr {$py - 0.15}] [expr {$y + 0.15 + $beyond}]
                cut via2 $x $y
            } else {
                if {$layer eq "metal1"} {pad13 $x $py}
                if {$layer eq "metal2"} {pad23 $x $py}
                vwire metal4 $x [expr {$y - 0.15}] [expr {$py + 0.15}]
                cut via3 $x $y
            }
        }
        set net [lindex [split $net #] 0]
        if {[dict exists $spine_x $net]} {
            global spine_reach
            dict lappend spine_reach $net $y
            cut via2 [dict get $spine_x $net] $y
        }
    }
}

# capacitors

# the pitch is the 6.92 um Metal5 plate plus the 0.24 um Metal5 space (M5.e)
# between plates of different nets. TopMetal1 alone would allow 6.96 um.
namespace eval cap_array {
    variable pitch 7.16
    variable unit 5.72
    variable offset_unit 1.17
    variable plate_size 6.92
    variable band 1.3
    variable bar 2.0
}

proc cap_array::rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc cap_array::place {cell name x y} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $cell
    identify $name
}

# a dummy is a unit's metal5 and topmetal1 plates without the mim dielectric; a mim unit with
# both plates on VSS is a shorted cap_cmim, whose 55 mOhm series resistance in the kit model
# stopped ngspice with a timestep too small
proc cap_array::dummy {x y} {
    variable plate_size
    variable unit
    rect metal5 $x $y [expr {$x + $plate_size}] [expr {$y + $plate_size}]
    set inset [expr {($plate_size - $unit) / 2.0 + 0.2}]
    rect metal6 [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $plate_size - $inset}] [expr {$y + $plate_size - $inset}]
}

# strap two neighbouring units on metal5 and metal6
# the straps are 2 um bars instead of full fills. A Metal5 shape wider than
# 10 um both ways would need 0.6 um (M5.f) to the dummies and break the pitch.
proc cap_array::strap {x y direction {layers {metal5 metal6}}} {
    variable pitch
    variable plate_size
    variable bar
    set half [expr {$bar / 2.0}]
    set middle [expr {$plate_size / 2.0}]
    if {$direction eq "right"} {
        set cy [expr {$y + $middle}]
        if {"metal5" in $layers} {
            rect metal5 [expr {$x + $plate_size - 0.3}] [expr {$cy - $half}] \
                [expr {$x + $pitch + 0.3}] [expr {$cy + $half}]
        }
        if {"metal6" in $layers} {
            rect metal6 [expr {$x + 6.0}] [expr {$cy - $half}] \
                [expr {$x + $pitch + 0.92}] [expr {$cy + $half}]
        }
    } else {
        set cx [expr {$x + $middle}]
        if {"metal5" in $layers} {
            rect metal5 [expr {$cx - $half}] [expr {$y + $plate_size - 0.3}] \
                [expr {$cx + $half}] [expr {$y + $pitch + 0.3}]
        }
        if {"metal6" in $layers} {
            rect metal6 [expr {$cx - $half}] [expr {$y + 6.0}] \
                [expr {$cx + $half}] [expr {$y + $pitch + 0.92}]
        }
    }
}

# a dummy under a c1 column leaves a lane at its left for the bottom plate tab of the unit
# above, and ties its own metal5 to its metal6 with a TopVia1, since it cannot be strapped
# on metal5 across the lane
proc cap_array::feedthrough {x y} {
    variable plate_size
    variable unit
    rect metal5 [expr {$x + 1.24}] $y [expr {$x + $plate_size}] [expr {$y + $plate_size}]
    set inset [expr {($plate_size - $unit) / 2.0 + 0.2}]
    rect metal6 [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $plate_size - $inset}] [expr {$y + $plate_size - $inset}]
    set middle [expr {$plate_size / 2.0 + 0.62}]
    rect via5 [expr {$x + $middle - 0.31}] [expr {$y + $middle - 0.31}] [expr {$x + $middle + 0.31}] [expr {$y + $middle + 0.31}]
}

# via4 in the band under row 0 with a metal4 tail to the bottom edge
# Via4 is kept 0.8 um or more from any MIM, which Magic flags as MIM.i.
proc cap_array::drop {x row0 y0} {
    rect via4 [expr {$x - 0.15}] [expr {$row0 - 0.95}] [expr {$x + 0.15}] [expr {$row0 - 0.65}]
    rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$row0 - 0.6}]
    return $x
}

# metal5 tab from a plate down into the band
proc cap_array::tab {x1 x2 row0 top} {
    rect metal5 $x1 [expr {$row0 - 1.1}] $x2 $top
}

# top plate taken down into the band through TopVia1 and Via4
# A separate top plate net gets its own metal5 island 0.24 um below the
# bottom plate. TopVia1 stays 1.17 um from the MIM contact and outside the MIM.
proc cap_array::top_plate_exit {x row0 y0 mirror {island 1}} {
    variable plate_size
    set span [list apply {{x width mirror left right} {
        if {$mirror} {
            list [expr {$x + $width - $right}] [expr {$x + $width - $left}]
        } else {
            list [expr {$x + $left}] [expr {$x + $right}]
        }
    }} $x $plate_size $mirror]

    lassign [{*}$span 2.0 3.7] left right
    rect metal6 $left $y0 $right [expr {$row0 + 1.0}]
    lassign [{*}$span 2.5 4.42] left right
    tab $left $right $row0 [expr {$island ? $row0 - 0.24 : $row0 + 0.1}]
    lassign [{*}$span 2.55 3.17] left right
    rect via5 $left [expr {$row0 - 0.98}] $right [expr {$row0 - 0.36}]
    lassign [{*}$span 3.75 4.15] left right
    return [drop [expr {($left + $right) / 2.0}] $row0 $y0]
}

# c1 and cofs in one array ringed by dummies; c2 and c3 sit apart, since beside the c1
# block their plates coupled the second inverter's output back into in1 (positive feedback).
# C1's units take whole columns, thr (T) and rest (R) mirrored about the centre column, so
# that a gradient along the rows does not move the weight; an odd count puts the unpaired
# unit in the centre column, strapped along its row
proc capacitor_array {x0 y0} {
    namespace upvar cap_array pitch pitch unit unit offset_unit offset_unit \
        plate_size plate_size band band
    global threshold_units

    set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
    # makecell skips the generator's 2 um minimum, which the KLayout deck does not have
    set offset_cell [magic::gencell_makecell sg13g2::cap_cmim w $offset_unit l $offset_unit]

    # floor plan: F is a dummy with a tab lane, row 0 is the bottom
    set plans {
        4 {{D F F Cofs F F D} {D R T R T R D} {D R T R T R D} {D D D D D D D}}
        5 {{D F F Cofs F F D} {D R T R T R D} {D R T T T R D} {D D D D D D D}}
        6 {{D F F Cofs F F D} {D T R T R T D} {D T R T R T D} {D D D D D D D}}
        7 {{D F F Cofs F F D} {D R T R T R D} {D T T T T T D} {D D D D D D D}}
    }
    if {![dict exists $plans $threshold_units]} {
        error "no capacitor array for $threshold_units threshold units"
    }
    set plan [dict get $plans $threshold_units]
    set names {T C1_thr R C1_rest}
    set plates {T plate_thr R plate_rest}

    set row0 [expr {$y0 + $band}]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 7} {incr column} {
            set kind [lindex $plan $row $column]
            set x($column) [expr {$x0 + $column * $pitch}]
            set y($row) [expr {$row0 + $row * $pitch}]
            switch $kind {
                D {cap_array::dummy $x($column) $y($row)}
                F {cap_array::feedthrough $x($column) $y($row)}
                T - R {cap_array::place $unit_cell [dict get $names $kind]_${row}_${column} $x($column) $y($row)}
            }
        }
    }

    # straps: every c1 top plate is in1, bottom plates only within a group, and the
    # lane dummies only on metal6
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 7} {incr column} {
            set kind [lindex $plan $row $column]
            foreach direction {right up} dr {0 1} dc {1 0} {
                set next_row [expr {$row + $dr}]
                set next_column [expr {$column + $dc}]
                if {$next_row > 3 || $next_column > 6} continue
                set other [lindex $plan $next_row $next_column]
                set pair [list $kind $other]
                if {$kind in {T R} && $other in {T R}} {
                    set layers [expr {$kind eq $other ? {metal5 metal6} : {metal6}}]
                } elseif {$kind in {D F} && $other in {D F}} {
                    set layers [expr {$pair eq {D D} ? {metal5 metal6} : {metal6}}]
                } else {
                    continue
                }
                cap_array::strap $x($column) $y($row) $direction $layers
            }
        }
    }

    # bottom plate tabs of the first c1 row through the lanes of row 0; the centre lane sits
    # right of in1's exit
    set result [dict create]
    for {set column 1} {$column < 6} {incr column} {
        set net [dict get $plates [lindex $plan 1 $column]]
        set lane [expr {$x($column) + ($column == 3 ? 3.3 : 0.0)}]
        cap_array::tab $lane [expr {$lane + 1.0}] $row0 [expr {$y(1) + 0.3}]
        dict set result $net#$column [format %.3f [cap_array::drop [expr {$lane + 0.5}] $row0 $y0]]
    }

    # centre slot: Cofs, the lane, then in1's exit, so that the driven tab stands between
    # offset_plate and in1, in1 reaches Cofs only from above, and offset_plate lands left of
    # in1. The two TopMetal1 strips keep the 1.64 um TopMetal1 space from each other and
    # from the lane dummies.
    set slot $x(3)
    set centre_x [expr {$slot + 1.7}]
    set offset_half [expr {$offset_unit / 2.0 + 0.6}]
    set centre_y [expr {$row0 + 0.3 + $offset_half}]
    set offset_x [expr {$centre_x - $offset_half}]
    cap_array::place $offset_cell Cofs $offset_x [expr {$row0 + 0.3}]
    # the generated 1.17 um unit has a contact too small for a Vmim cut, which
    # leaves its top plate open. Its contact is widened to 1.14 um inside the
    # cell, keeping 0.36 um of MIM around one cut. Editing returns to the top cell.
    select cell Cofs
    edit
    cap_array::rect mimcc [expr {$centre_x - 0.57}] [expr {$centre_y - 0.57}] \
        [expr {$centre_x + 0.57}] [expr {$centre_y + 0.57}]
    select top cell
    edit
    select clear

    cap_array::rect metal6 [expr {$centre_x - 0.82}] $centre_y [expr {$centre_x + 0.82}] [expr {$y(1) + 2.5}]
    cap_array::rect metal6 [expr {$slot + 4.48}] [expr {$row0 + 0.3}] [expr {$slot + 6.12}] [expr {$y(1) + 2.5}]
    cap_array::tab [expr {$slot + 4.6}] [expr {$slot + 5.7}] $row0 [expr {$row0 + 1.5}]
    cap_array::rect via5 [expr {$slot + 4.9}] [expr {$row0 + 0.8}] \
        [expr {$slot + 5.52}] [expr {$row0 + 1.42}]
    dict set result in1 [format %.3f [cap_array::drop [expr {$slot + 5.15}] $row0 $y0]]
    cap_array::tab [expr {$centre_x - 0.4}] [expr {$centre_x + 0.4}] $row0 [expr {$row0 + 0.5}]
    dict set result offset_plate [format %.3f [cap_array::drop $centre_x $row0 $y0]]

    # dummy ring ties, one at each side for symmetry
    dict set result VSS [format %.3f [cap_array::top_plate_exit $x(0) $row0 $y0 0 0]]
    cap_array::top_plate_exit $x(6) $row0 $y0 1 0
    return $result
}

# c2 and c3 in one row, mirrored about its centre, with a dummy at each end
proc stage_capacitors {x0 y0} {
    namespace upvar cap_array pitch pitch unit unit band band plate_size plate_size
    set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
    set row0 [expr {$y0 + $band}]
    foreach column {0 1 2 3 4 5} name {D_left C2_0 C2_1 C3_0 C3_1 D_right} {
        set x($column) [expr {$x0 + $column * $pitch}]
        if {[string match D_* $name]} {
            cap_array::dummy $x($column) $row0
        } else {
            cap_array::place $unit_cell $name $x($column) $row0
        }
    }
    cap_array::strap $x(1) $row0 right
    cap_array::strap $x(3) $row0 right

    set middle [expr {$plate_size / 2.0}]
    set landing(in2) [cap_array::top_plate_exit $x(1) $row0 $y0 0]
    cap_array::tab [expr {$x(2) + $middle - 0.4}] [expr {$x(2) + $middle + 0.4}] $row0 [expr {$row0 + 0.1}]
    set landing(out1) [cap_array::drop [expr {$x(2) + $middle}] $row0 $y0]
    cap_array::tab [expr {$x(3) + $middle - 0.4}] [expr {$x(3) + $middle + 0.4}] $row0 [expr {$row0 + 0.1}]
    set landing(out2) [cap_array::drop [expr {$x(3) + $middle}] $row0 $y0]
    set landing(in3) [cap_array::top_plate_exit $x(4) $row0 $y0 1]
    set landing(VSS#left) [cap_array::top_plate_exit $x(0) $row0 $y0 0 0]
    set landing(VSS#right) [cap_array::top_plate_exit $x(5) $row0 $y0 1 0]

    set result [dict create]
    foreach net {VSS#left in2 out1 out2 in3 VSS#right} {dict set result $net [format %.3f $landing($net)]}
    return $result
}

# the flip-flop's storage capacitors, master then the two slave units
proc flop_capacitors {x0 y0} {
    namespace upvar cap_array pitch pitch unit unit band band plate_size plate_size
    set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
    set row0 [expr {$y0 + $band}]
    foreach column {0 1 2} name {Cmaster Cslave_0 Cslave_1} {
        set x($column) [expr {$x0 + $column * $pitch}]
        cap_array::place $unit_cell xflop_$name $x($column) $row0
    }
    cap_array::strap $x(1) $row0 right
    set landing(master) [cap_array::top_plate_exit $x(0) $row0 $y0 0]
    set landing(slave) [cap_array::top_plate_exit $x(2) $row0 $y0 1]

    # bottom plates to ground on the outer sides
    cap_array::tab [expr {$x(0) + 0.6}] [expr {$x(0) + 1.4}] $row0 [expr {$row0 + 0.1}]
    set landing(VSS) [cap_array::drop [expr {$x(0) + 1.0}] $row0 $y0]
    cap_array::tab [expr {$x(2) + $plate_size - 1.4}] [expr {$x(2) + $plate_size - 0.6}] $row0 [expr {$row0 + 0.1}]
    set landing(VSS#slave) [cap_array::drop [expr {$x(2) + $plate_size - 1.0}] $row0 $y0]

    set result [dict create]
    foreach net {VSS master slave VSS#slave} {dict set result $net [format %.3f $landing($net)]}
    return $result
}

# blocks are measured once in a scratch cell
proc block_probe {kind} {
    global block_probe
    if {[info exists block_probe($kind)]} {return $block_probe($kind)}
    load probe_$kind
    set landings [draw_block $kind 0 0]
    select top cell
    lassign [box values] x1 y1 x2 y2
    load arbwake_comparator
    set block_probe($kind) [list $landings [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    return $block_probe($kind)
}

proc draw_block {kind x y} {
    if {$kind eq "array"} {
        namespace upvar cap_array pitch pitch plate_size plate_size
        set landings [capacitor_array $x $y]
        set stage_x [expr {$x + 6 * $pitch + $plate_size + 2.0}]
        return [dict merge $landings [stage_capacitors $stage_x $y]]
    }
    if {$kind eq "flop"} {return [flop_capacitors $x $y]}
    return {}
}

proc block_size {kind} {
    if {$kind eq "none"} {return {0 0}}
    return [lrange [block_probe $kind] 1 2]
}

proc block_nets {kind} {
    if {$kind eq "none"} {return {}}
    return [dict keys [lindex [block_probe $kind] 0]]
}

proc block_landings {kind x} {
    if {$kind eq "none"} {return {}}
    set shifted {}
    dict for {net bx} [lindex [block_probe $kind] 0] {dict set shifted $net [expr {$bx + $x}]}
    return $shifted
}

# sections

proc row_height {type devices} {
    global cell_box
    set height 0
    foreach device $devices {
        lassign $device name l w m
        set long [expr {$l >= 1}]
        set key [device_cell $type $l $w $m [expr {$long || $type eq "nmos"}] [expr {$long || $type eq "pmos"}] [expr {$long ? 100 : 0}]]
        lassign $cell_box($key) cell bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    return $height
}

proc row_pins {type devices x0 edge rail_y} {
    global pins
    array unset pins
    set ::dry 1
    set x_end [place_row $type $devices $x0 $edge $rail_y]
    set ::dry 0
    set result [array get pins]
    array unset pins
    return [list $result $x_end]
}

load probe_cell
load arbwake_comparator

set sections [list \
    [list logic $logic_nmos $logic_pmos flop] \
    [list analog $analog_nmos $analog_pmos array] \
    [list bias $bias_nmos $bias_pmos none]]

# nets that each section's channel carries
proc section_nets {nmos pmos block} {
    lassign [row_pins nmos $nmos 0 0 0] below
    lassign [row_pins pmos $pmos 0 0 0] above
    set nets [dict keys [dict merge $below $above]]
    foreach net [block_nets $block] {lappend nets [lindex [split $net #] 0]}
    return [lsort -unique $nets]
}

set count {}
foreach section $sections {
    lassign $section name nmos pmos block
    foreach net [section_nets $nmos $pmos $block] {dict incr count $net}
}
set shared $ports
dict for {net n} $count {
    if {$n > 1 && $net ni $shared} {lappend shared $net}
}

# spine columns: quiet nets, the supply straps, then the clocked nets nearest the rows. data,
# the flip-flop's weakly driven input, comes first after the VDD strap, with RESETB, which
# stays put while the comparator runs, on its other side. The input lines run between the
# bias lines, since the bias columns span two sections and coupled to each other there.
# fb1 rises slowly and stands apart from fb23 and sample, which follow it the same way. Beside
# fb23 it was pulled along (2.7 fF), and the sequencer snapped within one time point. The
# order of the other phase columns sets the first switch's balance, and was chosen on
# comparator_timing.
set spine_x {}
set x 0.5
set first {data RESETB IBIAS VSIG nbias VTHR nbias1 VREST pbias TOFF pbias1
    CLK CMP fb1 ph2_b fb23 ph2 sample sample_b}
set shared [concat [lmap net $first {expr {$net in $shared ? $net : [continue]}}] \
    [lmap net $shared {expr {$net in $first ? [continue] : $net}}]]
foreach group {quiet supply clocked} {
    foreach net $shared {
        set kind [expr {$net in {VSS VDD} ? "supply" : ($net in $clocked ? "clocked" : "quiet")}]
        if {$kind ne $group} continue
        if {$kind eq "supply"} {
            dict set spine_x $net [expr {$x + 0.5}]
            set x [expr {$x + 1.0 + 0.6}]
        } else {
            dict set spine_x $net [expr {$x + 0.1}]
            set x [expr {$x + $spine_pitch}]
        }
    }
}
set x0 [expr {$x + 1.5}]

# sections from the bottom up
set y $row_gap
set right 0
set spine_reach {}
foreach section $sections {
    lassign $section name nmos pmos block
    set nmos_height [row_height nmos $nmos]
    set pmos_height [row_height pmos $pmos]
    lassign [block_size $block] block_width block_height

    set vss_y [expr {$y + $rail_height / 2}]
    set nmos_edge [expr {$y + $rail_height + 0.8 + $nmos_height}]
    set channel_y [expr {$nmos_edge + 0.6}]

    # measure, assign tracks, then draw
    array unset pins
    lassign [row_pins nmos $nmos $x0 $nmos_edge $vss_y] below nmos_end
    lassign [row_pins pmos $pmos $x0 0 0] above pmos_end
    set block_x [expr {$block eq "none" ? $pmos_end : $pmos_end + 2.0}]
    array set pins $below
    foreach {net list} $above {
        foreach pin $list {add_pin $net [lindex $pin 0] 0 above}
    }
    dict for {net bx} [block_landings $block $block_x] {add_pin $net $bx 0 above}
    set local_spine [dict create VSS [dict get $spine_x VSS]]
    set last 0
    foreach net [array names pins] {
        if {[dict exists $spine_x $net]} {dict set local_spine $net [dict get $spine_x $net]}
        foreach pin $pins($net) {set last [expr {max($last, [lindex $pin 0])}]}
    }
    lassign [assign_tracks $local_spine $last] tracks ntracks
    set pmos_edge [expr {$channel_y + $ntracks * $track_pitch + 0.6}]
    set vdd_y [expr {$pmos_edge + 0.8 + $pmos_height + $rail_height / 2}]

    array unset pins
    set nmos_end [place_row nmos $nmos $x0 $nmos_edge $vss_y]
    set pmos_end [place_row pmos $pmos $x0 $pmos_edge $vdd_y]
    set block_end $pmos_end
    if {$block ne "none"} {
        dict for {net bx} [draw_block $block $block_x [expr {$pmos_edge + 0.8}]] {
            add_pin $net $bx [expr {$pmos_edge + 0.8}] above metal4
        }
        set block_end [expr {$block_x + $block_width}]
    }
    draw_channel $tracks $channel_y $local_spine

    # rails with substrate and well ties
    set right [expr {max($right, $nmos_end, $block_end)}]
    rect metal1 0 [expr {$vss_y - $rail_height / 2}] $nmos_end [expr {$vss_y + $rail_height / 2}]
    rect psubdiff [expr {$x0 - 1.0}] [expr {$vss_y - 0.2}] [expr {$nmos_end - 0.5}] [expr {$vss_y + 0.2}]
    rect psc [expr {$x0 - 0.9}] [expr {$vss_y - 0.08}] [expr {$nmos_end - 0.6}] [expr {$vss_y + 0.08}]
    rect metal1 0 [expr {$vdd_y - $rail_height / 2}] $pmos_end [expr {$vdd_y + $rail_height / 2}]
    rect nwell [expr {$x0 - 1.5}] [expr {$pmos_edge - 0.5}] [expr {$pmos_end}] [expr {$vdd_y + $rail_height / 2 + 0.5}]
    rect nsubdiff [expr {$x0 - 1.0}] [expr {$vdd_y - 0.2}] [expr {$pmos_end - 0.5}] [expr {$vdd_y + 0.2}]
    rect nsc [expr {$x0 - 0.9}] [expr {$vdd_y - 0.08}] [expr {$pmos_end - 0.6}] [expr {$vdd_y + 0.08}]
    foreach net {VSS VDD} rail_y [list $vss_y $vdd_y] {
        set sx [dict get $spine_x $net]
        foreach dx {-0.25 0.25} {pad1 [expr {$sx + $dx}] $rail_y}
    }

    set y [expr {$vdd_y + $rail_height / 2 + $row_gap}]
    if {$block ne "none"} {
        set y [expr {max($y, $pmos_edge + 0.8 + $block_height + $row_gap)}]
    }
}
set top $y

# spine columns run only between the channels that use them; clocked ports leave at the
# bottom edge, quiet ones at the top, the supplies span the cell
foreach net $shared {
    set sx [dict get $spine_x $net]
    set reach [dict get $spine_reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$reach] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$reach] + 0.15}]
    set half 0.1
    if {$net in {VSS VDD}} {
        lassign [list 0 $top 0.5] y1 y2 half
        set edge 0
    } elseif {$net in $ports && $net in $clocked} {
        set y1 0
        set edge 0
    } elseif {$net in $ports} {
        set y2 $top
        set edge [expr {$top - 0.5}]
    }
    rect metal2 [expr {$sx - $half}] $y1 [expr {$sx + $half}] $y2
    if {$net in $ports} {
        set label_box($net) [list [expr {$sx - $half}] $edge [expr {$sx + $half}] [expr {$edge + 0.5}]]
    }
}

# ports in the schematic's order
set index 1
foreach net $ports {
    box {*}$label_box($net)
    label $net s metal2
    port make $index
    incr index
}

select top cell
save arbwake_comparator
gds write arbwake_comparator
quit -noprompt
