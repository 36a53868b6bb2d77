# bias layout, drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out_gds bias.gds

# grid and clearances (um)
set col_pitch 0.8
# Band tracks one wide pitch apart couple less than tracks with an empty one between them,
# and the shorter band shortens every riser into it.
set track_pitch 1.1
set pad 0.4
set slot_gap 0.5
set well_gap 1.5
set dnwell_clear 6.0
set channel_margin 0.4
set band_layer metal2
set band_spacing 0
set static_layer metal4

proc on_grid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return [format %.3fum [on_grid $v]]}
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- parts

# One line a part: name, model, nodes (d g s b, or the two ends and the body), w (the part's
# total), l, nf. A device split over several parts for matching is merged again by LVS.
# xpcascode_drop and xcas_res are folded into seven and three segments (the last column), so
# that row b stays as low as the mirror. Their segment lengths give Magic's extracted l within
# 0.1% of the schematic's 25.4 and 10 um.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set r285 sky130_fd_pr__res_high_po_2p85
set r069 sky130_fd_pr__res_high_po_0p69
set part_table [list \
    xen_inv_p $pfet {en_b en vdd vdd} 2 0.15 1 \
    xen_inv_n $nfet {en_b en vss vss} 1 0.15 1 \
    xref_switch $nfet {ref_tail en vss vss} 10 0.15 2 \
    xref_pgate_off $pfet {ref_pgate en vdd vdd} 1 0.15 1 \
    xvbn_off $nfet {vbn en_b vss vss} 1 0.15 1 \
    xcell_gate_off $nfet {cell_gate en_b vss vss} 1 0.15 1 \
    xstart_off $nfet {start en_b vss vss} 1 0.15 1 \
    xvbp_off $pfet {vbp en vdd vdd} 4 0.15 1 \
    xvcm_off $nfet {vcm en_b vss vss} 1 0.15 1 \
    xref_diode_a $nfet {iref iref ref_tail vss} 1 0.5 1 \
    xref_diode_b $nfet {iref iref ref_tail vss} 1 0.5 1 \
    xref_copy_a $nfet {ref_pgate iref ref_tail vss} 1 0.5 1 \
    xref_copy_b $nfet {ref_pgate iref ref_tail vss} 1 0.5 1 \
    xref_pdiode $pfet {ref_pgate ref_pgate vdd vdd} 5 0.5 1 \
    xcas_feed $pfet {vcas ref_pgate vdd vdd} 5 0.5 1 \
    xstart_source $pfet {start ref_pgate vdd vdd} 1.5 0.5 1 \
    xvbn_feed $pfet {vbn ref_pgate vdd vdd} 27.5 0.5 5 \
    xvbn_diode $nfet {vbn vbn vss vss} 10 0.5 2 \
    xpcascode_sink $nfet {pcascode_gate vbn vss vss} 4 0.5 1 \
    xpcascode_diode $pfet {pcascode_gate pcascode_gate pcascode_top vdd} 35 0.5 4 \
    xpcascode_drop $r069 {vdd pcascode_top vss} - 3.64 7 \
    xcas_track $pfet {vcas vbp vdd vdd} 5 0.5 1 \
    xcas_diode $nfet {vcas vcas cas_source vss} 2.4 0.15 1 \
    xcas_res $r069 {cas_source vss vss} - 3.07 3 \
    xstart_copy $pfet {running vbp vdd vdd} 2 0.5 1 \
    xstart_load $nfet {running running vss vss} 2 0.5 1 \
    xstart_sense $nfet {start running vss vss} 12 0.15 2 \
    xstart_kick $nfet {vbp start vss vss} 6 0.15 1 \
    xcell_pdiode_a $pfet {vbp vbp vdd vdd} 54 0.5 10 \
    xcell_pdiode_b $pfet {vbp vbp vdd vdd} 54 0.5 10 \
    xcell_pmirror_a $pfet {cell_mirror vbp vdd vdd} 54 0.5 10 \
    xcell_pmirror_b $pfet {cell_mirror vbp vdd vdd} 54 0.5 10 \
    xcell_pcascode_a $pfet {cell_gate pcascode_gate cell_mirror vdd} 216 0.5 24 \
    xcell_pcascode_b $pfet {cell_gate pcascode_gate cell_mirror vdd} 216 0.5 24 \
    xcell_casa_a $nfet {cell_gate vcas drain_a vss} 120 0.5 12 \
    xcell_casa_b $nfet {cell_gate vcas drain_a vss} 120 0.5 12 \
    xcell_casb_a $nfet {vbp vcas drain_b vss} 120 0.5 12 \
    xcell_casb_b $nfet {vbp vcas drain_b vss} 120 0.5 12 \
    xcell_ndummy_a $nfet {vss vss vss vss} 12 0.15 2 \
    xcell_ndummy_b $nfet {vss vss vss vss} 12 0.15 2 \
    xcell_ndiode_a $nfet {drain_a cell_gate vss vss} 6 0.15 1 \
    xcell_ndiode_b $nfet {drain_a cell_gate vss vss} 6 0.15 1 \
    xcell_ndiode_c $nfet {drain_a cell_gate vss vss} 6 0.15 1 \
    xcell_ndiode_d $nfet {drain_a cell_gate vss vss} 6 0.15 1 \
    xcell_nwide_a $nfet {drain_b cell_gate cell_source vss} 96 0.15 16 \
    xcell_nwide_b $nfet {drain_b cell_gate cell_source vss} 192 0.15 32 \
    xcell_nwide_c $nfet {drain_b cell_gate cell_source vss} 192 0.15 32 \
    xcell_nwide_d $nfet {drain_b cell_gate cell_source vss} 192 0.15 32 \
    xcell_nwide_e $nfet {drain_b cell_gate cell_source vss} 96 0.15 16 \
    xcell_res_dummy_a $r285 {vss vss vss} - 0.94 - \
    xcell_res_dummy_b $r285 {vss vss vss} - 0.94 - \
    xcell_res_0_0 $r285 {cell_source cell_res_0_1 vss} - 0.94 - \
    xcell_res_0_1 $r285 {cell_res_0_1 cell_res_0_2 vss} - 0.94 - \
    xcell_res_0_2 $r285 {cell_res_0_2 vss vss} - 0.94 - \
    xcell_res_1_0 $r285 {cell_source cell_res_1_1 vss} - 0.94 - \
    xcell_res_1_1 $r285 {cell_res_1_1 cell_res_1_2 vss} - 0.94 - \
    xcell_res_1_2 $r285 {cell_res_1_2 vss vss} - 0.94 - \
    xvbp_decap_a $pfet {vdd vbp vdd vdd} 72 20 12 \
    xvbp_decap_b $pfet {vdd vbp vdd vdd} 72 20 12 \
    xvbp_decap_c $pfet {vdd vbp vdd vdd} 72 20 12 \
    xrep_load $pfet {vcm vbp vdd vdd} 28 0.7 4 \
    xrep_m1 $nfet {vcm vcm rep_port rep_port} 5 0.15 1 \
    xrep_feed $pfet {rep_tap vbp vdd vdd} 21.7 0.35 3 \
    xrep_ind $nfet {rep_port rep_tap vss vss} 7.77 0.15 1 \
    xrep_shift_a $r069 {rep_port rep_shift_1 vss} - 0.922 - \
    xrep_shift_b $r069 {rep_shift_1 rep_shift_2 vss} - 0.922 - \
    xrep_shift_c $r069 {rep_shift_2 rep_tap vss} - 0.922 - \
]
set top_ports {iref en vbp vbn vcm vdd vss}

set parts [dict create]
foreach {name model nodes w l nf} $part_table {
    set params [dict create l $l]
    if {$w ne "-"} {
        dict set params w $w
        dict set params nf $nf
    } elseif {$nf ne "-"} {
        dict set params segments $nf
    }
    dict set parts $name [dict create model $model nodes $nodes params $params]
}

# ---------------------------------------------------------------- generated cells

proc read_mag {file} {
    set layers [dict create]
    set handle [open $file]
    set layer ""
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set layers fixed_bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $layers
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc kind_of {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_* {return nmos}
        sky130_fd_pr__pfet_* {return pmos}
        sky130_fd_pr__res_high_po_* {return res}
    }
    error "no generator for $model"
}

load probe
set generated [dict create]
set cell_of [dict create]
dict for {name part} $parts {
    set model [dict get $part model]
    set params [dict get $part params]
    set kind [kind_of $model]
    set gen [sky130::${model}_defaults]
    switch $kind {
        nmos - pmos {
            set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
            dict set gen nf $nf
            dict set gen w [expr {double([dict get $params w]) / $nf}]
            dict set gen l [dict get $params l]
            dict set gen topc 1
            dict set gen botc 0
            dict set gen viagt 100
        }
        res {
            dict set gen l [dict get $params l]
            dict set gen viagt 100
            if {[dict exists $params segments]} {
                dict set gen nx [dict get $params segments]
                dict set gen snake 1
            }
        }
    }
    set key [list $model $gen]
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::$model probe_inst {*}$gen
        select cell probe_inst
        set def [instance list celldef]
        delete
        # The generator's random cell names can repeat, and a repeat overwrote an earlier
        # device, so every generated cell is renamed at once.
        set unique bias_[string range $model 14 end]_[dict size $generated]
        cellname rename $def $unique
        dict set generated $key $unique
    }
    dict set cell_of $name [dict get $generated $key]
}
select clear
foreach def [lsort -unique [dict values $cell_of]] {
    writeall force $def
}
set geometry [dict create]
foreach def [lsort -unique [dict values $cell_of]] {
    dict set geometry $def [read_mag $def.mag]
}

# ---------------------------------------------------------------- terminals

# Each terminal is a bar (layer, y range) that spans its slot, plus the shapes that tie it
# to the device; a riser column is later chosen anywhere along the bar.
proc device_terminals {kind nodes layers} {
    global pad
    set terms {}
    set hookups {}
    set lo_x {}
    switch $kind {
        nmos - pmos {
            lassign $nodes drain gate source body
            set diffc [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
            set stripes [lsort -real -index 0 [lmap r [dict get $layers $diffc] {
                lassign $r a b c d
                list [expr {($a + $c) / 2.0}] [expr {$b - 0.03}] [expr {$d + 0.03}]
            }]]
            set top [tcl::mathfunc::min {*}[lmap s $stripes {lindex $s 2}]]
            set y_drain [expr {$top - 0.3}]
            set y_source [expr {$y_drain - 0.6}]
            # Short fingers can't hold both bars, so the source stripes run on in metal1
            # below the diffusion; that needs the gate contacts all on top.
            set pads [dict get $layers polycont]
            set low_pads [lmap r $pads {if {[lindex $r 3] > 0} continue; set r}]
            set k 0
            foreach stripe $stripes {
                lassign $stripe x sy1 sy2
                if {$k % 2 == 0} {
                    if {$y_source - 0.16 < $sy1} {
                        if {$low_pads ne {}} {error "fingers too short for two bars with gate contacts below"}
                        lappend hookups [list metal1 [expr {$x - 0.115}] [expr {$y_source - 0.16}] [expr {$x + 0.115}] $sy2]
                    }
                    lappend hookups [list via1 [expr {$x - 0.13}] [expr {$y_source - 0.16}] [expr {$x + 0.13}] [expr {$y_source + 0.16}]]
                } else {
                    lappend hookups [list via1 [expr {$x - 0.13}] [expr {$y_drain - 0.16}] [expr {$x + 0.13}] [expr {$y_drain + 0.16}]]
                }
                incr k
            }
            lappend terms [list $drain metal2 [expr {$y_drain - $pad / 2}] [expr {$y_drain + $pad / 2}]]
            lappend terms [list $source metal2 [expr {$y_source - $pad / 2}] [expr {$y_source + $pad / 2}]]
            # At l under 0.26 the generator puts the gate contacts of alternate fingers at
            # the bottom, so the gate gets a bar on each side and its riser joins them.
            set high_pads [lmap r $pads {if {[lindex $r 3] <= 0} continue; set r}]
            foreach group [list $high_pads $low_pads] {
                if {$group eq {}} continue
                lassign [bounds $group] - gy1 - gy2
                lappend terms [list $gate metal1 [expr {$gy1 - 0.03}] [expr {$gy2 + 0.03}]]
            }
            set tapc [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
            set ring_top [lindex [lsort -real -index 3 [dict get $layers $tapc]] end]
            lappend terms [list $body metal1 [expr {[lindex $ring_top 1] - 0.03}] [expr {[lindex $ring_top 3] + 0.03}]]
        }
        res {
            lassign $nodes first second body
            set ends [lsort -real -index 1 [dict get $layers viali]]
            set ends [lmap r $ends {
                lassign $r a b c d
                if {$d - $b < 0.3} continue
                list $a $b $c $d
            }]
            # A folded resistor's end contacts come without metal, so they get the viali and
            # metal1 that the generator draws on a straight one.
            if {$ends eq {}} {
                set ends [lsort -real -index 1 [dict get $layers xpolycontact]]
                foreach end [list [lindex $ends 0] [lindex $ends end]] {
                    lassign $end a b c d
                    lappend hookups [list viali [expr {$a + 0.08}] [expr {$b + 0.085}] [expr {$c - 0.08}] [expr {$d - 0.09}]]
                    lappend hookups [list metal1 [expr {$a + 0.05}] [expr {$b + 0.025}] [expr {$c - 0.05}] [expr {$d - 0.03}]]
                }
            }
            foreach end [list [lindex $ends 0] [lindex $ends end]] node [list $first $second] {
                lassign $end a b c d
                set x [expr {($a + $c) / 2.0}]
                set y [expr {($b + $d) / 2.0}]
                lappend hookups [list via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]
                lappend terms [list $node metal2 [expr {$y - $pad / 2}] [expr {$y + $pad / 2}]]
            }
            set ring_top [lindex [lsort -real -index 3 [dict get $layers psubdiffcont]] end]
            lappend terms [list $body metal1 [expr {[lindex $ring_top 1] - 0.03}] [expr {[lindex $ring_top 3] + 0.03}]]
        }
    }
    return [list $terms $hookups]
}

# ---------------------------------------------------------------- placement plan

# Row a sits above the band and row b below it, with the static channel below row b and the
# decoupling capacitors below row b's rails. Row a takes the matched analog parts, left to
# right: the cell resistor, the constant-gm array, the NMOS cascodes and the vcm replica. Row
# b holds every part on en or en_b (the static nets may not enter row a), kept at its left
# end, then the reference, the vbn, vcas and pcascode bias, the start-up and the PMOS mirror.
# xvcm_off sits at the right end of row b, under the replica, so that vcm stays short.
#
# The cell resistor's units alternate between the two strings, and the array's ends get a
# shorted dummy unit each so that every working unit sees the same neighbours.
# cell_ndiode's four fingers sit at 16, 48, 80 and 112 of cell_nwide's 128, symmetric about the
# array's centre, and the array ends in a shorted two-finger dummy on each side. The dummies
# tie every terminal to vss, so LVS drops them and the schematic has none.
set plan_a {
    xcell_res_dummy_a xcell_res_0_0 xcell_res_1_0 xcell_res_0_1 xcell_res_1_1
    xcell_res_0_2 xcell_res_1_2 xcell_res_dummy_b
    xcell_ndummy_a xcell_nwide_a xcell_ndiode_a xcell_nwide_b xcell_ndiode_b
    xcell_nwide_c xcell_ndiode_c xcell_nwide_d xcell_ndiode_d xcell_nwide_e xcell_ndummy_b
    xcell_casa_a xcell_casb_a xcell_casb_b xcell_casa_b
    xrep_shift_a xrep_shift_b xrep_shift_c xrep_ind {well rep xrep_m1} xrep_feed xrep_load
}
set plan_b {
    xen_inv_p xen_inv_n xref_pgate_off xvbp_off xref_switch
    xcell_gate_off xstart_off xvbn_off
    xref_diode_a xref_copy_a xref_copy_b xref_diode_b
    xref_pdiode xstart_source xcas_feed xvbn_feed xvbn_diode
    xpcascode_sink xpcascode_diode xpcascode_drop
    xcas_track xcas_diode xcas_res
    xstart_copy xstart_load xstart_sense xstart_kick
    xcell_pdiode_a xcell_pmirror_a xcell_pmirror_b xcell_pdiode_b
    xcell_pcascode_a xcell_pcascode_b
    xvcm_off
}
set decaps {xvbp_decap_a xvbp_decap_b xvbp_decap_c}

# every part is placed once
set named $decaps
foreach entry [concat $plan_a $plan_b] {
    if {[lindex $entry 0] eq "well"} {lappend named {*}[lrange $entry 2 end]} else {lappend named $entry}
}
foreach name [dict keys $parts] {
    if {[llength [lsearch -all -exact $named $name]] != 1} {error "$name is not placed exactly once"}
}


# Row a is drawn upside down, so that its parts' terminal bars (at the top of the fingers
# in the generator's frame) face the band and their risers stay short.
set flipped {}
foreach entry $plan_a {
    if {[lindex $entry 0] eq "well"} {lappend flipped {*}[lrange $entry 2 end]} else {lappend flipped $entry}
}
proc mirror_rect {r} {
    if {$r eq {}} {return {}}
    lassign $r x1 y1 x2 y2
    return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
}

# per-part geometry in the part's own frame
set info [dict create]
dict for {name part} $parts {
    set def [dict get $cell_of $name]
    set layers [dict get $geometry $def]
    set kind [kind_of [dict get $part model]]
    set all {}
    dict for {layer rects} $layers {
        if {$layer in {checkpaint fixed_bbox}} continue
        lappend all {*}$rects
    }
    lassign [device_terminals $kind [dict get $part nodes] $layers] terms hookups
    set nets [lsort -unique [lmap t $terms {lindex $t 0}]]
    set extent [bounds $all]
    set fixed [dict get $layers fixed_bbox]
    set pwell [expr {[dict exists $layers pwell] ? [bounds [dict get $layers pwell]] : {}}]
    if {$name in $flipped} {
        set terms [lmap t $terms {
            lassign $t net layer y1 y2
            lreplace $t 2 3 [expr {-$y2}] [expr {-$y1}]
        }]
        set hookups [lmap h $hookups {list [lindex $h 0] {*}[mirror_rect [lrange $h 1 4]]}]
        set extent [mirror_rect $extent]
        set fixed [mirror_rect $fixed]
        set pwell [mirror_rect $pwell]
    }
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set need [expr {[llength $nets] * $col_pitch + 0.8}]
    dict set info $name [dict create kind $kind def $def extent $extent terms $terms \
        hookups $hookups nets $nets fixed $fixed pwell $pwell \
        slot_width [expr {max($width, $need)}]]
}

# x placement: slots left to right, parts centred in their slots
proc place_row {plan} {
    global info slot_gap well_gap dnwell_clear
    set x 0.0
    set slots {}
    set wells {}
    set previous ""
    foreach entry $plan {
        if {[lindex $entry 0] eq "well"} {
            set x [expr {$x + $dnwell_clear}]
            set members {}
            foreach name [lrange $entry 2 end] {
                set width [dict get $info $name slot_width]
                lappend slots [list $name $x [expr {$x + $width}]]
                lappend members $name
                set x [expr {$x + $width + $well_gap}]
            }
            lappend wells [list [lindex $entry 1] $members]
            set x [expr {$x - $well_gap + $dnwell_clear}]
        } else {
            # separate n-wells keep 1.27 um apart
            if {$previous eq "pmos" && [dict get $info $entry kind] eq "pmos"} {
                set x [expr {$x + 1.3 - $slot_gap}]
            }
            set width [dict get $info $entry slot_width]
            lappend slots [list $entry $x [expr {$x + $width}]]
            set x [expr {$x + $width + $slot_gap}]
            set previous [dict get $info $entry kind]
            continue
        }
        set previous well
    }
    return [list $slots $wells]
}

lassign [place_row $plan_a] slots_a wells_a
lassign [place_row $plan_b] slots_b wells_b

proc slot_centre {slots name} {
    foreach slot $slots {
        if {[lindex $slot 0] eq $name} {return [expr {([lindex $slot 1] + [lindex $slot 2]) / 2.0}]}
    }
    return 0.0
}
proc shift_slots {slots dx} {
    return [lmap s $slots {list [lindex $s 0] [expr {[lindex $s 1] + $dx}] [expr {[lindex $s 2] + $dx}]}]
}
set left [expr {min([lindex $slots_a 0 1], [lindex $slots_b 0 1])}]
set slots_a [shift_slots $slots_a [expr {$col_pitch - $left}]]
set slots_b [shift_slots $slots_b [expr {$col_pitch - $left}]]

# part x offset: the part's extent centred in its slot
set x_of [dict create]
foreach slot [concat $slots_a $slots_b] {
    lassign $slot name x1 x2
    lassign [dict get $info $name extent] ex1 - ex2 -
    dict set x_of $name [expr {[on_grid [expr {($x1 + $x2) / 2.0 - ($ex1 + $ex2) / 2.0}]]}]
    dict set info $name slot [list $x1 $x2]
}

# well groups: pwell union in x (frame of the row) and the column range of the ring
proc well_frames {wells} {
    global info x_of
    set frames {}
    foreach well $wells {
        lassign $well wname members
        set xs {}
        foreach name $members {
            lassign [dict get $info $name pwell] px1 - px2 -
            set dx [dict get $x_of $name]
            lappend xs [expr {$px1 + $dx}] [expr {$px2 + $dx}]
        }
        lappend frames [list $wname $members [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $frames
}
set frames_a [well_frames $wells_a]
set frames_b [well_frames $wells_b]

# ---------------------------------------------------------------- riser columns

# Supply risers leave each row away from the band, to rails above row a and below row b, and
# the static nets' risers leave row b downwards to the static channel, so only the sensitive
# nets meet in the band. A band column may be shared by the two rows when the row a net's
# track lies above the row b net's; those constraints must stay acyclic.
set power_nets {vdd vss vbp}
set static_patterns {en en_b}
proc is_static {net} {
    global static_patterns
    foreach pattern $static_patterns {
        if {[string match $pattern $net]} {return 1}
    }
    return 0
}
proc is_outward {net} {
    global power_nets
    return [expr {$net in $power_nets || [is_static $net]}]
}
set used [dict create a {} b {}]
set owner [dict create]
set above [dict create]

proc reaches {from to} {
    global above
    set seen [dict create]
    set stack [list $from]
    while {[llength $stack]} {
        set net [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {$net eq $to} {return 1}
        if {[dict exists $seen $net]} continue
        dict set seen $net 1
        if {[dict exists $above $net]} {lappend stack {*}[dict get $above $net]}
    }
    return 0
}

proc take_column {row net lo hi} {
    global used owner above col_pitch power_nets
    set other [expr {$row eq "a" ? "b" : "a"}]
    set k [expr {int(ceil($lo / $col_pitch))}]
    while {$k * $col_pitch <= $hi} {
        if {[dict exists $used $row $k]} {incr k; continue}
        set ok 1
        if {![is_outward $net] && [dict exists $owner $other,$k]} {
            set them [dict get $owner $other,$k]
            if {$them eq $net} {
                set ok 0
            } elseif {$row eq "a"} {
                if {[reaches $them $net]} {set ok 0} else {dict lappend above $net $them}
            } else {
                if {[reaches $net $them]} {set ok 0} else {dict lappend above $them $net}
            }
        }
        if {$ok} {
            dict set used $row $k 1
            if {![is_outward $net]} {dict set owner $row,$k $net}
            return [expr {$k * $col_pitch}]
        }
        incr k
    }
    return ""
}

# risers: {net column row part bars}
set risers {}
foreach row {a b} {
    foreach slot [set slots_$row] {
        lassign $slot name sx1 sx2
        set dx [dict get $x_of $name]
        foreach net [dict get $info $name nets] {
            set lo [expr {$sx1 + 0.3}]
            set hi [expr {$sx2 - 0.3}]
            set bars {}
            foreach term [dict get $info $name terms] {
                if {[lindex $term 0] ne $net} continue
                lappend bars $term
            }
            set column [take_column $row $net $lo $hi]
            if {$column eq ""} {error "no free riser column for $net in $name"}
            lappend risers [list $net $column $row $name $bars]
        }
    }
    foreach frame [set frames_$row] {
        lassign $frame wname members wx1 wx2
        set column [take_column $row vdd [expr {$wx1 - 0.5}] [expr {$wx2 + 0.5}]]
        if {$column eq ""} {error "no free riser column for the $wname well ring"}
        lappend risers [list vdd $column $row ring:$wname {}]
    }
}

# ---------------------------------------------------------------- band and channel tracks

set spans [dict create]
foreach riser $risers {
    lassign $riser net column row
    if {$row eq "a" && [is_static $net]} {error "static net $net in row a, which has no static channel"}
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $column)}] [expr {max($b, $column)}]]
    } else {
        dict set spans $net [list $column $column]
    }
}

# constrained left edge, track 0 next to row b, with spacing empty tracks after each one
proc pack {nets layer spacing {tracks 0}} {
    global spans above track_of layer_of
    if {$nets eq {}} {return $tracks}
    set pending [lsort -real -index 1 [lmap net $nets {list $net {*}[dict get $spans $net]}]]
    while {[llength $pending]} {
        set taken {}
        set rest {}
        foreach item $pending {
            lassign $item net a b
            set ready 1
            foreach span $taken {
                lassign $span ta tb
                if {$a <= $tb + 1.6 && $b >= $ta - 1.6} {set ready 0; break}
            }
            if {$ready && [dict exists $above $net]} {
                foreach below [dict get $above $net] {
                    if {![dict exists $track_of $below] || [dict get $track_of $below] >= $tracks} {set ready 0}
                }
            }
            if {$ready} {
                dict set track_of $net $tracks
                dict set layer_of $net $layer
                lappend taken [list $a $b]
            } else {
                lappend rest $item
            }
        }
        if {$taken eq {}} {error "track constraints form a cycle: [lmap i $pending {lindex $i 0}]"}
        set pending $rest
        incr tracks [expr {1 + $spacing}]
    }
    return [expr {$tracks - $spacing}]
}
set track_of [dict create]
set layer_of [dict create]
set band_nets [lmap net [dict keys $spans] {if {[is_outward $net]} continue; set net}]
set static_nets [lmap net [dict keys $spans] {if {![is_static $net]} continue; set net}]
set band_tracks [pack $band_nets $band_layer $band_spacing]
set static_tracks [pack $static_nets $static_layer 0]

# ---------------------------------------------------------------- vertical placement

proc row_extent {slots} {
    global info
    set y1 1e9; set y2 -1e9
    foreach slot $slots {
        lassign [dict get $info [lindex $slot 0] extent] - a - b
        set y1 [expr {min($y1, $a)}]; set y2 [expr {max($y2, $b)}]
    }
    return [list $y1 $y2]
}
lassign [row_extent $slots_b] b_y1 b_y2
lassign [row_extent $slots_a] a_y1 a_y2

# Row b hangs down from y = 0 and row a stands on the band, each part against the band so
# that its sensitive risers stay short. Well rings reach 1.43 um past the p-wells, so each
# row keeps that much more from the band, the static channel and the rails.
set ring 1.6
set channel_y1 [expr {$ring + $channel_margin}]
set channel_y2 [expr {$channel_y1 + $band_tracks * $track_pitch}]
set base_a [expr {$channel_y2 + $channel_margin + $ring}]
set y_of [dict create]
foreach slot $slots_a {
    set name [lindex $slot 0]
    dict set y_of $name [expr {[on_grid [expr {$base_a - [lindex [dict get $info $name extent] 1]}]]}]
}
foreach slot $slots_b {
    set name [lindex $slot 0]
    dict set y_of $name [expr {[on_grid [expr {-[lindex [dict get $info $name extent] 3]}]]}]
}
set static_y2 [expr {-($b_y2 - $b_y1) - $ring - $channel_margin}]
set static_y1 [expr {$static_y2 - $static_tracks * $track_pitch}]
proc track_y {net} {
    global channel_y1 static_y2 track_pitch track_of
    set k [dict get $track_of $net]
    if {[is_static $net]} {return [expr {$static_y2 - ($k + 0.5) * $track_pitch}]}
    return [expr {$channel_y1 + ($k + 0.5) * $track_pitch}]
}
set rail_width 1.0
set rail_y [dict create]
set top [expr {$base_a + $a_y2 - $a_y1 + $ring + 1.0}]
set bottom [expr {$static_y1 - $channel_margin - 1.0}]
dict set rail_y a,vdd [expr {$top + 0.5}]
dict set rail_y a,vss [expr {$top + 2.0}]
dict set rail_y a,vbp [expr {$top + 3.5}]
dict set rail_y b,vdd [expr {$bottom - 0.5}]
dict set rail_y b,vss [expr {$bottom - 2.0}]
dict set rail_y b,vbp [expr {$bottom - 3.5}]

# ---------------------------------------------------------------- drawing

load bias
box 0 0 0 0
select clear

# devices
foreach row {a b} {
    foreach slot [set slots_$row] {
        set name [lindex $slot 0]
        lassign [dict get $info $name fixed] fx1 fy1
        set x [expr {[dict get $x_of $name] + $fx1}]
        set y [expr {[dict get $y_of $name] + $fy1}]
        box [um $x] [um $y] [um $x] [um $y]
        if {$name in $flipped} {
            getcell [dict get $info $name def] v child 0 0 parent \
                [um [dict get $x_of $name]] [um [dict get $y_of $name]]
        } else {
            getcell [dict get $info $name def]
        }
        identify $name
        select clear
        set dx [dict get $x_of $name]
        set dy [dict get $y_of $name]
        foreach shape [dict get $info $name hookups] {
            lassign $shape layer x1 y1 x2 y2
            rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
        # slot-wide bars
        lassign [dict get $info $name slot] sx1 sx2
        foreach term [dict get $info $name terms] {
            lassign $term net layer y1 y2
            rect $layer $sx1 [expr {$y1 + $dy}] $sx2 [expr {$y2 + $dy}]
        }
    }
}

# deep n-wells: one per group, an nwell wall between the members so that each has its own p-well
# (listed with their body nets for the junction script)
set wells_file [open [file rootname $out_gds].wells w]
puts $wells_file "# group part body_net x_um y_um"
set ring_bars [dict create]
foreach row {a b} {
    foreach frame [set frames_$row] {
        lassign $frame wname members wx1 wx2
        set wy1 1e9; set wy2 -1e9
        foreach name $members {
            lassign [dict get $info $name pwell] - py1 - py2
            set dy [dict get $y_of $name]
            set wy1 [expr {min($wy1, $py1 + $dy)}]; set wy2 [expr {max($wy2, $py2 + $dy)}]
        }
        set dx1 [expr {$wx1 - 1.03}]; set dx2 [expr {$wx2 + 1.03}]
        set dy1 [expr {$wy1 - 1.03}]; set dy2 [expr {$wy2 + 1.03}]
        box [um $dx1] [um $dy1] [um $dx2] [um $dy2]
        sky130::deep_nwell_draw
        set previous ""
        foreach name $members {
            lassign [dict get $info $name pwell] px1 - px2 -
            set px1 [expr {$px1 + [dict get $x_of $name]}]
            set px2 [expr {$px2 + [dict get $x_of $name]}]
            if {$previous ne ""} {rect nwell $previous $dy1 $px1 $dy2}
            set previous $px2
            puts $wells_file [format "%s %s %s %.3f %.3f" $wname $name \
                [lindex [dict get $parts $name nodes] 3] [expr {($px1 + $px2) / 2.0}] [expr {($wy1 + $wy2) / 2.0}]]
        }
        # the ring's tap on the rail side carries vdd
        set y_edge [expr {$row eq "a" ? $dy2 : $dy1}]
        rect viali [expr {$dx1 + 0.4}] [expr {$y_edge - 0.055}] [expr {$dx2 - 0.4}] [expr {$y_edge + 0.115}]
        rect metal1 [expr {$dx1 + 0.34}] [expr {$y_edge - 0.085}] [expr {$dx2 - 0.34}] [expr {$y_edge + 0.145}]
        dict set ring_bars $wname [list [expr {$y_edge - 0.085}] [expr {$y_edge + 0.145}]]
        dict set info ring:$wname well [list $dx1 $dy1 $dx2 $dy2]
    }
}

close $wells_file

# risers: sensitive nets to their band track, static nets to the static channel, supplies to
# their row's rail
set rail_span [dict create]
set riser_length [dict create]
foreach riser $risers {
    lassign $riser net column row name bars
    if {![string match ring:* $name]} {set dy [dict get $y_of $name]}
    if {$net in $power_nets} {
        set yt [dict get $rail_y $row,$net]
        dict lappend rail_span $row,$net $column
    } else {
        set yt [track_y $net]
    }
    set ys [list $yt]
    if {[string match ring:* $name]} {
        lassign [dict get $ring_bars [string range $name 5 end]] y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect via1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
        square via2 $column $y $pad
        lappend ys $y
    } else {
        set pad_ys {}
        foreach bar $bars {
            lassign $bar - layer y1 y2
            set y [expr {($y1 + $y2) / 2.0 + $dy}]
            if {$layer eq "metal1"} {
                rect via1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
            }
            square via2 $column $y $pad
            lappend ys $y
            lappend pad_ys $y
        }
        # pads of one riser that come closer than metal2's spacing are joined
        set pad_ys [lsort -real $pad_ys]
        foreach lower [lrange $pad_ys 0 end-1] upper [lrange $pad_ys 1 end] {
            if {$upper - $lower < $pad + 0.3} {
                rect metal2 [expr {$column - $pad / 2}] $lower [expr {$column + $pad / 2}] $upper
            }
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad / 2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad / 2}]
    rect metal3 [expr {$column - $pad / 2}] $y1 [expr {$column + $pad / 2}] $y2
    if {![dict exists $riser_length $net]} {dict set riser_length $net 0.0}
    dict set riser_length $net [expr {[dict get $riser_length $net] + $y2 - $y1}]
    if {$net ni $power_nets && [dict get $layer_of $net] eq "metal2"} {
        square via2 $column $yt $pad
    } else {
        square via3 $column $yt $pad
    }
}

# signal tracks
dict for {net k} $track_of {
    lassign [dict get $spans $net] a b
    set y [track_y $net]
    rect [dict get $layer_of $net] [expr {$a - 0.4}] [expr {$y - $pad / 2}] [expr {$b + 0.4}] [expr {$y + $pad / 2}]
}

# supply rails, joined by a wide metal3 strap at each side (vbp and vdd left, vss right)
set columns [lmap r $risers {lindex $r 1}]
set x_left [expr {[tcl::mathfunc::min {*}$columns] - 3.0}]
set x_right [expr {[tcl::mathfunc::max {*}$columns] + 3.0}]
set ring_left [expr {min([lindex $slots_a 0 1], [lindex $slots_b 0 1]) - 1.0}]
set ring_right [expr {max([lindex $slots_a end 2], [lindex $slots_b end 2]) + 1.0}]
set x_outer [expr {$x_left - 3.0}]
# A strap that lands just beside a ring's tie breaks metal3 spacing, so it is moved onto the tie.
foreach side {x_left x_right x_outer} {
    foreach wall [list $ring_left $ring_right] {
        set gap [expr {abs([set $side] - $wall)}]
        if {$gap > 0.0 && $gap < 1.6} {set $side $wall}
    }
}
# decoupling capacitors
# The three vbp capacitors hang below row b's vbp rail, one under the other, centred under the
# rows. Their gates face the vbp rail, and their diffusion and rings go down to a vdd rail of
# their own, which joins row b's vdd rail on a strap of its own, since the vdd strap may
# sit on a guard-ring tie of vss. Riser columns alternate between vbp
# and vdd every 2 um and keep clear of the straps.
set decap_gap 1.6
set x_decap [expr {$x_outer - 3.0}]
set decap_width [expr {[lindex [dict get $info xvbp_decap_a extent] 2] - [lindex [dict get $info xvbp_decap_a extent] 0]}]
set decap_height [expr {[lindex [dict get $info xvbp_decap_a extent] 3] - [lindex [dict get $info xvbp_decap_a extent] 1]}]
set decap_x1 [on_grid [expr {($x_left + $x_right) / 2.0 - $decap_width / 2.0}]]
set decap_top [expr {[dict get $rail_y b,vbp] - $rail_width / 2 - $decap_gap}]
set decap_bars [dict create vdd {} vbp {}]
foreach name $decaps {
    lassign [dict get $info $name extent] ex1 ey1 ex2 ey2
    set dx [on_grid [expr {$decap_x1 - $ex1}]]
    set dy [on_grid [expr {$decap_top - $ey2}]]
    dict set x_of $name $dx
    dict set y_of $name $dy
    lassign [dict get $info $name fixed] fx1 fy1
    box [um [expr {$dx + $fx1}]] [um [expr {$dy + $fy1}]] [um [expr {$dx + $fx1}]] [um [expr {$dy + $fy1}]]
    getcell [dict get $info $name def]
    identify $name
    select clear
    foreach shape [dict get $info $name hookups] {
        lassign $shape layer x1 y1 x2 y2
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    foreach term [dict get $info $name terms] {
        lassign $term net layer y1 y2
        rect $layer [expr {$ex1 + $dx + 0.3}] [expr {$y1 + $dy}] [expr {$ex2 + $dx - 0.3}] [expr {$y2 + $dy}]
        dict lappend decap_bars $net [list $layer [expr {($y1 + $y2) / 2.0 + $dy}]]
    }
    set decap_top [expr {$ey1 + $dy - $decap_gap}]
}
set decap_rail_y [expr {$decap_top + $decap_gap - 1.0 - $rail_width / 2}]
set decap_x2 [expr {$decap_x1 + $decap_width}]
set k 0
for {set x [expr {$decap_x1 + 1.0}]} {$x < $decap_x2 - 1.0} {set x [expr {$x + 2.0}]} {
    set x [on_grid $x]
    set clear 1
    foreach strap [list $x_left $x_right $x_outer $x_decap] {
        if {abs($x - $strap) < 2.0} {set clear 0}
    }
    foreach riser $risers {
        lassign $riser riser_net riser_column riser_row
        if {$riser_row eq "b" && $riser_net eq "vbp" && abs($x - $riser_column) < 1.0} {set clear 0}
    }
    if {!$clear} continue
    set net [expr {$k % 2 ? "vdd" : "vbp"}]
    incr k
    set ys {}
    foreach bar [dict get $decap_bars $net] {
        lassign $bar layer y
        if {$layer eq "metal1"} {
            rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
        square via2 $x $y $pad
        lappend ys $y
    }
    set yt [expr {$net eq "vbp" ? [dict get $rail_y b,vbp] : $decap_rail_y}]
    square via3 $x $yt $pad
    lappend ys $yt
    rect metal3 [expr {$x - $pad / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $pad / 2}] \
        [expr {$x + $pad / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $pad / 2}]
}

set rail_x1 [expr {min($x_decap, $ring_left, $decap_x1) - 2.0}]
set rail_x2 [expr {max($x_right, $ring_right, $decap_x2) + 1.0}]
foreach net $power_nets strap [list $x_left $x_right $x_outer] {
    foreach row {a b} {
        set y [dict get $rail_y $row,$net]
        rect metal4 $rail_x1 [expr {$y - $rail_width / 2}] $rail_x2 [expr {$y + $rail_width / 2}]
        rect via3 [expr {$strap - 0.6}] [expr {$y - 0.3}] [expr {$strap + 0.6}] [expr {$y + 0.3}]
    }
    rect metal3 [expr {$strap - 1.0}] [expr {[dict get $rail_y b,$net] - $rail_width / 2}] \
        [expr {$strap + 1.0}] [expr {[dict get $rail_y a,$net] + $rail_width / 2}]
}

rect metal4 $rail_x1 [expr {$decap_rail_y - $rail_width / 2}] $rail_x2 [expr {$decap_rail_y + $rail_width / 2}]
foreach y [list $decap_rail_y [dict get $rail_y b,vdd]] {
    rect via3 [expr {$x_decap - 0.6}] [expr {$y - 0.3}] [expr {$x_decap + 0.6}] [expr {$y + 0.3}]
}
rect metal3 [expr {$x_decap - 1.0}] [expr {$decap_rail_y - $rail_width / 2}] [expr {$x_decap + 1.0}] [expr {[dict get $rail_y b,vdd] + $rail_width / 2}]

# guard ring
# One p-tap ring round both rows. Its top and bottom runs lie under the vss rails and are tied
# to them at each side.
proc tap_run {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2) - 0.205}]; set xb [expr {max($x1, $x2) + 0.205}]
    set ya [expr {min($y1, $y2) - 0.205}]; set yb [expr {max($y1, $y2) + 0.205}]
    rect psubdiff $xa $ya $xb $yb
    rect li $xa $ya $xb $yb
    rect psubdiffcont [expr {$xa + 0.12}] [expr {$ya + 0.12}] [expr {$xb - 0.12}] [expr {$yb - 0.12}]
}
proc tap_tie {x y} {
    square viali $x $y 0.4
    square via1 $x $y 0.4
    square via2 $x $y 0.4
    square via3 $x $y 0.4
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
}
set ring_top [dict get $rail_y a,vss]
set ring_bottom [dict get $rail_y b,vss]
tap_run $ring_left $ring_top $ring_right $ring_top
tap_run $ring_left $ring_bottom $ring_right $ring_bottom
foreach x [list $ring_left $ring_right] {
    tap_run $x $ring_top $x $ring_bottom
    tap_tie $x $ring_top
    tap_tie $x $ring_bottom
}

# port labels on their tracks and rails
set index 0
foreach port $top_ports {
    if {$port in $power_nets} {
        set y [dict get $rail_y a,$port]
        box [um $rail_x1] [um [expr {$y - $rail_width / 2}]] [um $rail_x2] [um [expr {$y + $rail_width / 2}]]
    } else {
        if {![dict exists $track_of $port]} {error "port $port has no track"}
        lassign [dict get $spans $port] a b
        set y [track_y $port]
        box [um [expr {$a - $pad / 2}]] [um [expr {$y - $pad / 2}]] [um [expr {$b + $pad / 2}]] [um [expr {$y + $pad / 2}]]
    }
    label $port c [expr {[dict exists $layer_of $port] ? [dict get $layer_of $port] : "metal4"}]
    port make [incr index]
}

# route lengths per net, for the notes
set routes_file [open [file rootname $out_gds].routes w]
puts $routes_file "# net risers riser_um track_um"
dict for {net length} $riser_length {
    set count [llength [lsearch -all -index 0 $risers $net]]
    set track 0.0
    if {[dict exists $track_of $net]} {
        lassign [dict get $spans $net] a b
        set track [expr {$b - $a + 0.8}]
    }
    puts $routes_file [format "%s %d %.1f %.1f" $net $count $length $track]
}
close $routes_file

select top cell
puts "bias: [llength [dict keys $parts]] parts, [llength $risers] risers, $band_tracks band tracks, $static_tracks static tracks"
puts "bias: bbox [box values]"
gds write $out_gds
quit -noprompt
