# servo layout: the two halves and their routing mirrored about the preset logic

set top_cell servo
set out_gds servo.gds

# grid and clearances (um)
set col_pitch 0.8
# Band tracks one wide pitch apart couple less than tracks with an empty one between them,
# and the shorter band shortens every riser into it.
set track_pitch 1.1
set pad 0.4
set slot_gap 0.5
set well_gap 1.5
set dnwell_clear 5.2
set channel_margin 0.4
set wall_gap 3.6
set band_layer metal2
set band_spacing 0
set static_layer metal4

proc on_grid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return [format %.3fum [on_grid $v]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- parts

# name model {nodes} params, nodes in the kit's order (MOS d g s b, resistor ends and body,
# MIM top plate first); the input pair and the NMOS mirror are split in two for ABBA
set top_ports {inp inn drain_p drain_n trim_p trim_n en vbp vbn vdd vss}
set parts [dict create]
proc part {name model nodes args} {
    global parts
    dict set parts $name [dict create model $model nodes $nodes params [dict create {*}$args]]
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set res sky130_fd_pr__res_high_po_0p35
set mim sky130_fd_pr__cap_mim_m3_1

foreach half {p n} {
    set in [expr {$half eq "p" ? "inp" : "inn"}]

    # sense filters
    part xfilter_in_$half $res [list $in in_m_$half vss] l 37.2
    part xfilter_drain_$half $res [list drain_$half drain_m_$half vss] l 37.2
    part xfilter_in_f_$half $res [list in_m_$half in_f_$half vss] l 37.2
    part xfilter_drain_f_$half $res [list drain_m_$half drain_f_$half vss] l 37.2

    # amplifier
    set a xamp_${half}_
    foreach k {a b} {
        part ${a}xpair_in_$k $nfet [list ${a}fold_a in_f_$half ${a}tail vss] w 16 l 2 nf 2
        part ${a}xpair_drain_$k $nfet [list ${a}fold_b drain_f_$half ${a}tail vss] w 16 l 2 nf 2
        part ${a}xmirror_diode_$k $nfet [list ${a}mirror ${a}mirror vss vss] w 2 l 8 nf 1
        part ${a}xmirror_out_$k $nfet [list int_$half ${a}mirror vss vss] w 2 l 8 nf 1
    }
    part ${a}xtail $nfet [list ${a}tail vbn vss vss] w 1 l 2 nf 1
    part ${a}xsource_a $pfet [list ${a}fold_a vbp vdd vdd] w 20 l 4.7 nf 4
    part ${a}xsource_b $pfet [list ${a}fold_b vbp vdd vdd] w 20 l 4.7 nf 4
    part ${a}xcascode_a $pfet [list ${a}mirror ${a}cascode_gate ${a}fold_a vdd] w 8 l 1 nf 2
    part ${a}xcascode_b $pfet [list int_$half ${a}cascode_gate ${a}fold_b vdd] w 8 l 1 nf 2
    part ${a}xcascode_drop_0 $res [list vdd ${a}drop_1 vss] l 34.5
    part ${a}xcascode_drop_1 $res [list ${a}drop_1 ${a}drop_2 vss] l 34.5
    part ${a}xcascode_drop_2 $res [list ${a}drop_2 ${a}drop_3 vss] l 34.5
    part ${a}xcascode_drop_3 $res [list ${a}drop_3 ${a}cascode_top vss] l 34.5
    part ${a}xcascode_diode $pfet [list ${a}cascode_gate ${a}cascode_gate ${a}cascode_top vdd] w 1 l 1 nf 1
    part ${a}xcascode_sink $nfet [list ${a}cascode_gate vbn vss vss] w 1 l 2 nf 1
    part ${a}xprecharge $nfet [list ${a}mirror preset vbn vss] w 1 l 0.15 nf 1

    # integrator, trim gate pole and preset switches
    part xint_$half $pfet [list vdd int_$half vdd vdd] w 10 l 12 nf 1
    part xgate_$half $res [list int_$half trim_$half vss] l 14.2
    part xgate_cap_$half $pfet [list vdd trim_$half vdd vdd] w 12 l 4 nf 1
    part xswitch_n_$half $nfet [list int_$half preset vbp vss] w 4 l 0.15 nf 1
    part xswitch_p_$half $pfet [list int_$half release vbp vdd] w 8 l 0.15 nf 2
}

# floating capacitors between the halves
foreach node {in_m drain_m in_f drain_f} {
    part xdiff_${node}_a $mim [list ${node}_p ${node}_n] w 14.5 l 14.5
    part xdiff_${node}_b $mim [list ${node}_n ${node}_p] w 14.5 l 14.5
}
part xint_diff_a $mim {int_p int_n} w 28 l 28
part xint_diff_b $mim {int_n int_p} w 28 l 28

# preset
part xhold_up $pfet {hold en vdd vdd} w 1 l 0.15 nf 1
part xhold_down $nfet {hold_tail en vss vss} w 1 l 0.15 nf 1
part xhold_res_0 $res {hold hold_1 vss} l 36.0
part xhold_res_1 $res {hold_1 hold_2 vss} l 36.0
part xhold_res_2 $res {hold_2 hold_3 vss} l 36.0
part xhold_res_3 $res {hold_3 hold_4 vss} l 36.0
part xhold_res_4 $res {hold_4 hold_tail vss} l 36.0
part xhold_cap $nfet {vss hold vss vss} w 10 l 12 nf 1
part xrelease_p $pfet {release hold vdd vdd} w 1 l 0.15 nf 1
part xrelease_n $nfet {release hold vss vss} w 0.5 l 0.15 nf 1
part xpreset_p $pfet {preset release vdd vdd} w 1 l 0.15 nf 1
part xpreset_n $nfet {preset release vss vss} w 0.5 l 0.15 nf 1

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
        sky130_fd_pr__cap_mim_m3_1 {return mim}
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
        }
        mim {
            dict set gen w [dict get $params w]
            dict set gen l [dict get $params l]
        }
    }
    set key [list $model $gen]
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::$model probe_inst {*}$gen
        select cell probe_inst
        set def [instance list celldef]
        delete
        dict set generated $key $def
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
        mim {
            lassign $nodes plate_top plate_bottom
            set plate [bounds [dict get $layers metal3]]
            set contact [bounds [dict get $layers mimcapcontact]]
            lassign $contact cx1 cy1 cx2 cy2
            set y [expr {($cy1 + $cy2) / 2.0}]
            lappend terms [list $plate_top metal4 [expr {$y - $pad / 2}] [expr {$y + $pad / 2}] \
                -1e9 [expr {[lindex $plate 0] - 1.6}] [expr {$cx1 + 0.2}]]
            lappend terms [list $plate_bottom metal3 [lindex $plate 1] [expr {[lindex $plate 1] + 0.4}] \
                [expr {[lindex $plate 0] + 0.3}] [expr {[lindex $plate 2] - 0.3}]]
        }
    }
    return [list $terms $hookups]
}

# ---------------------------------------------------------------- placement plan

# Row a holds the amplifiers, the p half's read left to right towards the preset logic in the
# middle and the n half's as its mirror image, each input pair and mirror ABBA. Row b holds the
# cascode drops and sense filters outside, then the integrators, and the floating MIMs in the
# middle, each pair's a on the p side and its b at the mirrored place on the n side.
set half_a {
    xamp_H_xcascode_diode xamp_H_xcascode_sink xamp_H_xsource_a xamp_H_xcascode_a
    xamp_H_xpair_in_a xamp_H_xpair_drain_a xamp_H_xpair_drain_b xamp_H_xpair_in_b
    xamp_H_xtail xamp_H_xcascode_b xamp_H_xsource_b
    xamp_H_xmirror_diode_a xamp_H_xmirror_out_a xamp_H_xmirror_out_b xamp_H_xmirror_diode_b
    xamp_H_xprecharge xswitch_n_H xswitch_p_H
}
set centre_a {
    xhold_res_0 xhold_res_1 xhold_res_2 xhold_up xhold_down xhold_cap
    xrelease_p xrelease_n xpreset_p xpreset_n xhold_res_3 xhold_res_4
}
set half_b {
    xamp_H_xcascode_drop_0 xamp_H_xcascode_drop_1 xamp_H_xcascode_drop_2 xamp_H_xcascode_drop_3
    xfilter_in_H xfilter_in_f_H xfilter_drain_H xfilter_drain_f_H xgate_cap_H xgate_H xint_H
    xdiff_in_m_S xdiff_drain_m_S xdiff_in_f_S xdiff_drain_f_S xint_diff_S
}
proc half {plan half side} {
    set plan [string map [list _H_ _${half}_] $plan]
    regsub -all {_H\M} $plan _$half plan
    regsub -all {_S\M} $plan _$side plan
    return $plan
}
set plan_a [concat [half $half_a p a] $centre_a [lreverse [half $half_a n b]]]
set plan_b [concat [half $half_b p a] [lreverse [half $half_b n b]]]
foreach name [dict keys $parts] {
    if {$name ni [concat $plan_a $plan_b]} {error "$name is not placed"}
}

# The n half is the p half's mirror image about the axis, down to the devices, so each p part
# has a partner and each p net a mirror net; the preset logic and its nets are their own.
set partner [dict create]
foreach plan [list $half_a $half_b] {
    foreach p [half $plan p a] n [half $plan n b] {
        dict set partner $p $n
        dict set partner $n $p
    }
}
set mirrored [concat [half $half_a n b] [half $half_b n b]]
proc mirror_net {net} {
    switch -- $net {inp {return inn} inn {return inp}}
    if {[regsub {^xamp_p_} $net xamp_n_ other]} {return $other}
    if {[regsub {^xamp_n_} $net xamp_p_ other]} {return $other}
    if {[regsub {_p$} $net _n other]} {return $other}
    if {[regsub {_n$} $net _p other]} {return $other}
    return $net
}
proc is_p_side {net} {
    return [expr {$net eq "inp" || [string match xamp_p_* $net] || [string match *_p $net]}]
}

# Row a is drawn upside down, so that its parts' terminal bars (at the top of the fingers
# in the generator's frame) face the band and their risers stay short.
set flipped {}
foreach entry $plan_a {
    if {[lindex $entry 0] eq "well"} {lappend flipped {*}[lrange $entry 2 end]} elseif {$entry ne "|"} {lappend flipped $entry}
}
proc mirror_rect {r} {
    if {$r eq {}} {return {}}
    lassign $r x1 y1 x2 y2
    return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
}

proc side_rect {r} {
    if {$r eq {}} {return {}}
    lassign $r x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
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
    if {$name in $mirrored} {
        set terms [lmap t $terms {
            lassign $t net layer y1 y2 rx1 rx2 plate_x
            if {$rx1 eq ""} {set t} else {
                list $net $layer $y1 $y2 [expr {-$rx2}] [expr {-$rx1}] {*}[lmap x $plate_x {expr {-$x}}]
            }
        }]
        set hookups [lmap h $hookups {list [lindex $h 0] {*}[side_rect [lrange $h 1 4]]}]
        set extent [side_rect $extent]
        set fixed [side_rect $fixed]
        set pwell [side_rect $pwell]
    }
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set need [expr {[llength $nets] * $col_pitch + 0.8}]
    if {$kind eq "mim"} {set need [expr {$width + 6.4}]}
    dict set info $name [dict create kind $kind def $def extent $extent terms $terms \
        hookups $hookups nets $nets fixed $fixed pwell $pwell \
        slot_width [expr {max($width, $need)}]]
}

# x placement: slots left to right, parts centred in their slots
proc place_row {plan} {
    global info slot_gap well_gap dnwell_clear wall_gap
    set x 0.0
    set slots {}
    set wells {}
    set walls {}
    set previous ""
    foreach entry $plan {
        if {$entry eq "|"} {
            lappend walls [list | [expr {$x + $wall_gap / 2.0}] [expr {$x + $wall_gap / 2.0}]]
            set x [expr {$x + $wall_gap}]
            set previous ""
            continue
        }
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
    return [list $slots $wells $walls]
}

lassign [place_row $plan_a] slots_a wells_a walls_a
lassign [place_row $plan_b] slots_b wells_b walls_b

proc slot_centre {slots name} {
    foreach slot $slots {
        if {[lindex $slot 0] eq $name} {return [expr {([lindex $slot 1] + [lindex $slot 2]) / 2.0}]}
    }
    return 0.0
}
proc shift_slots {slots dx} {
    return [lmap s $slots {list [lindex $s 0] [expr {[lindex $s 1] + $dx}] [expr {[lindex $s 2] + $dx}]}]
}
# Centre the rows on one axis: the preset logic's middle above the middle of the MIMs.
set axis_a [expr {([lindex $slots_a 0 1] + [lindex $slots_a end 2]) / 2.0}]
set axis_b [expr {([slot_centre $slots_b xint_diff_a] + [slot_centre $slots_b xint_diff_b]) / 2.0}]
set shift [expr {$axis_a - $axis_b}]
if {$shift > 0} {
    set slots_b [shift_slots $slots_b $shift]
    set walls_b [shift_slots $walls_b $shift]
} else {
    set slots_a [shift_slots $slots_a [expr {-$shift}]]
    set walls_a [shift_slots $walls_a [expr {-$shift}]]
}
# The axis lands on a riser column, so every column has its mirror image.
set left [tcl::mathfunc::min {*}[lmap s [concat $slots_a $slots_b] {lindex $s 1}]]
set axis [expr {([lindex $slots_a 0 1] + [lindex $slots_a end 2]) / 2.0 + $col_pitch - $left}]
set axis_column [expr {int(ceil($axis / $col_pitch - 1e-9))}]
set dx [expr {$col_pitch - $left + $axis_column * $col_pitch - $axis}]
set axis [expr {$axis_column * $col_pitch}]
set slots_a [shift_slots $slots_a $dx]
set slots_b [shift_slots $slots_b $dx]
set walls_a [shift_slots $walls_a $dx]
set walls_b [shift_slots $walls_b $dx]

# part x offset: the part's extent centred in its slot
set x_of [dict create]
foreach slot [concat $slots_a $slots_b] {
    lassign $slot name x1 x2
    lassign [dict get $info $name extent] ex1 - ex2 -
    dict set x_of $name [expr {[on_grid [expr {($x1 + $x2) / 2.0 - ($ex1 + $ex2) / 2.0}]]}]
    dict set info $name slot [list $x1 $x2]
}
foreach name $mirrored {
    dict set x_of $name [on_grid [expr {2 * $axis - [dict get $x_of [dict get $partner $name]]}]]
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

# Supply risers leave each row away from the band, to rails above row a and below row b, so
# only the signal nets meet in the band. Nets matched by static_patterns would leave row b
# downwards to a channel of their own; this block has none. A band column may be shared by the two rows when the row a net's
# track lies above the row b net's; those constraints must stay acyclic.
set power_nets {vdd vss vbp}
set static_patterns {}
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

# A column is free for a net when its row has nothing there and the other row's owner, if
# any, can keep its track on the far side of this net's; the order is recorded in above.
proc claim_column {row net k} {
    global used owner above
    if {[dict exists $used $row $k]} {return 0}
    set other [expr {$row eq "a" ? "b" : "a"}]
    if {![is_outward $net] && [dict exists $owner $other,$k]} {
        set them [dict get $owner $other,$k]
        if {$them eq $net} {return 0}
        if {$row eq "a"} {
            if {[reaches $them $net]} {return 0}
            dict lappend above $net $them
        } else {
            if {[reaches $net $them]} {return 0}
            dict lappend above $them $net
        }
    }
    dict set used $row $k 1
    if {![is_outward $net]} {dict set owner $row,$k $net}
    return 1
}

# first free column in lo..hi, and for a p part the mirror column in its partner as well
proc take_column {row net lo hi {mirror_lo ""} {mirror_hi ""}} {
    global used owner above col_pitch axis_column
    set k [expr {int(ceil($lo / $col_pitch - 1e-9))}]
    while {$k * $col_pitch <= $hi + 1e-9} {
        if {$mirror_lo eq ""} {
            if {[claim_column $row $net $k]} {return [list [expr {$k * $col_pitch}]]}
            incr k
            continue
        }
        set km [expr {2 * $axis_column - $k}]
        if {$km != $k && $km * $col_pitch >= $mirror_lo - 1e-9 && $km * $col_pitch <= $mirror_hi + 1e-9} {
            set saved [list $used $owner $above]
            if {[claim_column $row $net $k] && [claim_column $row [mirror_net $net] $km]} {
                return [list [expr {$k * $col_pitch}] [expr {$km * $col_pitch}]]
            }
            lassign $saved used owner above
        }
        incr k
    }
    return ""
}

# column range a part leaves a net: its slot, narrowed by a bar that does not span it
proc column_range {name net} {
    global info x_of
    lassign [dict get $info $name slot] sx1 sx2
    set dx [dict get $x_of $name]
    set lo [expr {$sx1 + 0.3}]
    set hi [expr {$sx2 - 0.3}]
    set bars {}
    foreach term [dict get $info $name terms] {
        lassign $term tnet layer y1 y2 rx1 rx2
        if {$tnet ne $net} continue
        if {$rx1 ne ""} {
            set lo [expr {max($lo, $rx1 + $dx)}]
            set hi [expr {min($hi, $rx2 + $dx)}]
        }
        lappend bars $term
    }
    return [list $lo $hi $bars]
}

# Row b keeps the axis and its two neighbours out of the band, for the jogs of the nets
# that cross it.
foreach k [list [expr {$axis_column - 1}] $axis_column [expr {$axis_column + 1}]] {
    dict set used b $k 1
}

# risers: {net column row part bars}
set risers {}
foreach row {a b} {
    foreach slot [set slots_$row] {
        set name [lindex $slot 0]
        if {$name in $mirrored} continue
        foreach net [dict get $info $name nets] {
            lassign [column_range $name $net] lo hi bars
            if {[dict exists $partner $name]} {
                set twin [dict get $partner $name]
                lassign [column_range $twin [mirror_net $net]] mirror_lo mirror_hi mirror_bars
                set columns [take_column $row $net $lo $hi $mirror_lo $mirror_hi]
                if {$columns eq ""} {error "no free mirrored riser columns for $net in $name"}
                lassign $columns column mirror_column
                lappend risers [list $net $column $row $name $bars]
                lappend risers [list [mirror_net $net] $mirror_column $row $twin $mirror_bars]
            } else {
                set columns [take_column $row $net $lo $hi]
                if {$columns eq ""} {error "no free riser column for $net in $name"}
                lappend risers [list $net [lindex $columns 0] $row $name $bars]
            }
        }
    }
    foreach frame [set frames_$row] {
        lassign $frame wname members wx1 wx2
        set columns [take_column $row vdd [expr {$wx1 - 0.5}] [expr {$wx2 + 0.5}]]
        if {$columns eq ""} {error "no free riser column for the $wname well ring"}
        lappend risers [list vdd [lindex $columns 0] $row ring:$wname {}]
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
# Band tracks mirrored about the axis. A p net and its mirror net share a track, each on its
# own side. A pair whose spans overlap (the MIM pairs join the halves) takes two tracks and
# swaps them at the axis, so each net runs on the lower one on its own side. The preset
# logic's nets go on top, where their risers from row a cross none of the halves' tracks:
# first those that reach into the halves, then those that stay in the middle.
proc pack_mirrored {nets layer} {
    global spans above track_of layer_of crossing axis centre_x1 centre_x2
    set units {}
    foreach net $nets {
        set twin [mirror_net $net]
        lassign [dict get $spans $net] a b
        if {$twin eq $net} {
            set group [expr {$a >= $centre_x1 && $b <= $centre_x2 ? 2 : 1}]
            lappend units [list $group $a [list $net] [list [list $a $b]] 1]
            continue
        }
        if {![is_p_side $net]} continue
        if {![dict exists $spans $twin]} {error "$net has no mirror net in the band"}
        lassign [dict get $spans $twin] c d
        if {$b + 1.6 >= $c} {
            lappend units [list 0 $a [list $net $twin] [list [list [expr {min($a, $c)}] [expr {max($b, $d)}]]] 2]
        } else {
            lappend units [list 0 $a [list $net $twin] [list [list $a $b] [list $c $d]] 1]
        }
    }
    set level 0
    set taken [dict create]
    foreach group {0 1 2} {
        set pending [lsort -real -index 1 [lmap u $units {if {[lindex $u 0] != $group} continue; set u}]]
        set idle 0
        while {[llength $pending]} {
            set rest {}
            set placed 0
            foreach unit $pending {
                lassign $unit - - members intervals height
                set ready 1
                foreach net $members {
                    if {![dict exists $above $net]} continue
                    foreach below [dict get $above $net] {
                        if {$below in $members} continue
                        if {![dict exists $track_of $below] || [dict get $track_of $below] + [track_height $below] > $level} {set ready 0}
                    }
                }
                for {set k $level} {$ready && $k < $level + $height} {incr k} {
                    foreach span [expr {[dict exists $taken $k] ? [dict get $taken $k] : {}}] {
                        lassign $span ta tb
                        foreach interval $intervals {
                            lassign $interval a b
                            if {$a <= $tb + 1.6 && $b >= $ta - 1.6} {set ready 0}
                        }
                    }
                }
                if {$ready} {
                    for {set k $level} {$k < $level + $height} {incr k} {
                        foreach interval $intervals {dict lappend taken $k $interval}
                    }
                    foreach net $members {
                        dict set track_of $net $level
                        dict set layer_of $net $layer
                        if {$height == 2} {dict set crossing $net 1}
                    }
                    set placed 1
                } else {
                    lappend rest $unit
                }
            }
            if {$placed} {set idle 0} elseif {[incr idle] > 2} {
                error "track constraints form a cycle: [lmap u $rest {lindex $u 2}]"
            }
            set pending $rest
            incr level
        }
        set level [expr {max($level, [tcl::mathfunc::max 0 {*}[lmap {net k} $track_of {expr {$k + [track_height $net]}}]])}]
    }
    return $level
}
proc track_height {net} {
    global crossing
    return [expr {[dict exists $crossing $net] ? 2 : 1}]
}

# track of a net at a column: a crossing pair's own-side track is the lower one
proc track_at {net column} {
    global track_of crossing axis
    set k [dict get $track_of $net]
    if {[dict exists $crossing $net] && ([is_p_side $net] ? $column > $axis : $column < $axis)} {incr k}
    return $k
}

set crossing [dict create]
set centre_x1 [tcl::mathfunc::min {*}[lmap s $slots_a {if {[lindex $s 0] ni $centre_a} continue; lindex $s 1}]]
set centre_x2 [tcl::mathfunc::max {*}[lmap s $slots_a {if {[lindex $s 0] ni $centre_a} continue; lindex $s 2}]]
set track_of [dict create]
set layer_of [dict create]
set band_nets [lmap net [dict keys $spans] {if {[is_outward $net]} continue; set net}]
set static_nets [lmap net [dict keys $spans] {if {![is_static $net]} continue; set net}]
set band_tracks [pack_mirrored $band_nets $band_layer]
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
if {$slots_b eq {}} {set b_y1 0.0; set b_y2 0.0} else {lassign [row_extent $slots_b] b_y1 b_y2}
if {$slots_a eq {}} {set a_y1 0.0; set a_y2 0.0} else {lassign [row_extent $slots_a] a_y1 a_y2}

# Row b hangs down from y = 0 and row a stands on the band, each part against the band so
# that its sensitive risers stay short. Well rings reach 1.43 um past the p-wells, so each
# row keeps that much more from the band, any static channel and the rails.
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
proc track_y {net {column ""}} {
    global channel_y1 static_y2 track_pitch track_of
    set k [expr {$column eq "" ? [dict get $track_of $net] : [track_at $net $column]}]
    if {[is_static $net]} {return [expr {$static_y2 - ($k + 0.5) * $track_pitch}]}
    return [expr {$channel_y1 + ($k + 0.5) * $track_pitch}]
}
set rail_width 1.0
set rail_y [dict create]
set top [expr {$base_a + $a_y2 - $a_y1 + $ring + 1.0}]
set bottom [expr {$static_y1 - $channel_margin - 1.0}]
set last [expr {[llength $power_nets] - 1}]
foreach net $power_nets offset [lrange {0.5 2.0 3.5} 0 $last] {
    dict set rail_y a,$net [expr {$top + $offset}]
    dict set rail_y b,$net [expr {$bottom - $offset}]
}

# ---------------------------------------------------------------- drawing

load $top_cell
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
        set orientation [dict get {00 "" 01 h 10 v 11 180} \
            [expr {$name in $flipped}][expr {$name in $mirrored}]]
        if {$orientation ne ""} {
            getcell [dict get $info $name def] $orientation child 0 0 parent \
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
        # slot-wide bars, except the MIM's plates
        # The integrator's metal2 bars run only from their contacts to their risers, since
        # wiring on int that does not return to vdd makes the trims lag it.
        lassign [dict get $info $name slot] sx1 sx2
        foreach term [dict get $info $name terms] {
            lassign $term net layer y1 y2 rx1
            if {$rx1 ne ""} continue
            set x1 $sx1
            set x2 $sx2
            if {[string match int_* $net] && $layer eq "metal2"} {
                set xs {}
                foreach shape [dict get $info $name hookups] {
                    lassign $shape hlayer hx1 hy1 hx2 hy2
                    if {$hlayer eq "via1" && $hy1 < $y2 && $hy2 > $y1} {lappend xs [expr {($hx1 + $hx2) / 2.0 + $dx}]}
                }
                foreach riser $risers {
                    lassign $riser rnet column - owner
                    if {$rnet eq $net && $owner eq $name} {lappend xs $column}
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            }
            rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
        }
    }
}

# deep n-wells: one per group, an nwell wall between the members so that each has its own p-well
# (listed with their body nets for the junction script)
if {[llength [concat $frames_a $frames_b]]} {
    set wells_file [open [file rootname $out_gds].wells w]
    puts $wells_file "# group part body_net x_um y_um"
}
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

if {[info exists wells_file]} {close $wells_file}

# risers: signal nets to their band track, static nets to their channel, supplies to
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
        set yt [track_y $net $column]
    }
    set ys [list $yt]
    if {[string match ring:* $name]} {
        lassign [dict get $ring_bars [string range $name 5 end]] y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect via1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
        square via2 $column $y $pad
        lappend ys $y
    } else {
        foreach bar $bars {
            lassign $bar - layer y1 y2 rx1 rx2 plate_x
            set y [expr {($y1 + $y2) / 2.0 + $dy}]
            switch $layer {
                metal1 {
                    rect via1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
                    square via2 $column $y $pad
                }
                metal2 {square via2 $column $y $pad}
                metal3 {set y [expr {$y1 + $dy + 0.3}]}
                metal4 {
                    square via3 $column $y $pad
                    rect metal4 [expr {$column - $pad / 2}] [expr {$y - $pad / 2}] \
                        [expr {$plate_x + [dict get $x_of $name]}] [expr {$y + $pad / 2}]
                }
            }
            lappend ys $y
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
    set layer [dict get $layer_of $net]
    if {![dict exists $crossing $net]} {
        set y [track_y $net]
        rect $layer [expr {$a - 0.4}] [expr {$y - $pad / 2}] [expr {$b + 0.4}] [expr {$y + $pad / 2}]
        continue
    }
    set low [expr {$channel_y1 + ($k + 0.5) * $track_pitch}]
    set high [expr {$low + $track_pitch}]
    if {[is_p_side $net]} {
        # the p net steps up at the axis on a metal3 jog
        rect $layer [expr {$a - 0.4}] [expr {$low - $pad / 2}] [expr {$axis + $pad / 2}] [expr {$low + $pad / 2}]
        rect $layer [expr {$axis - $pad / 2}] [expr {$high - $pad / 2}] [expr {$b + 0.4}] [expr {$high + $pad / 2}]
        square via2 $axis $low $pad
        square via2 $axis $high $pad
        rect metal3 [expr {$axis - $pad / 2}] [expr {$low - $pad / 2}] [expr {$axis + $pad / 2}] [expr {$high + $pad / 2}]
        # a metal4 stub that balances the n net's bridge
        square via3 $axis $low $pad
        rect metal4 [expr {$axis - 2 * $col_pitch - $pad / 2}] [expr {$low - $pad / 2}] [expr {$axis + $pad / 2}] [expr {$low + $pad / 2}]
    } else {
        # and the n net steps down over it in metal4, one column either side
        set west [expr {$axis - $col_pitch}]
        set east [expr {$axis + $col_pitch}]
        rect $layer [expr {$a - 0.4}] [expr {$high - $pad / 2}] [expr {$west + $pad / 2}] [expr {$high + $pad / 2}]
        rect $layer [expr {$east - $pad / 2}] [expr {$low - $pad / 2}] [expr {$b + 0.4}] [expr {$low + $pad / 2}]
        square via2 $west $high $pad
        square via3 $west $high $pad
        square via2 $east $low $pad
        square via3 $east $low $pad
        # metal3 landings tall enough for the minimum area
        rect metal3 [expr {$west - $pad / 2}] [expr {$high - 0.35}] [expr {$west + $pad / 2}] [expr {$high + 0.35}]
        rect metal3 [expr {$east - $pad / 2}] [expr {$low - 0.35}] [expr {$east + $pad / 2}] [expr {$low + 0.35}]
        rect metal4 [expr {$west - $pad / 2}] [expr {$high - $pad / 2}] [expr {$east + $pad / 2}] [expr {$high + $pad / 2}]
        rect metal4 [expr {$east - $pad / 2}] [expr {$low - $pad / 2}] [expr {$east + $pad / 2}] [expr {$high + $pad / 2}]
    }
}

# integrator shield
# An n-well on vdd lies under the int MIM pair, their risers and the band over int's span, so
# that the integrator's wiring returns to vdd like its own capacitor. Wiring to the substrate
# made the trims lag vdd near the loop's crossover, which the core's mismatch turned into
# supply ripple at the output.
set shield_x1 [expr {[lindex [dict get $info xint_diff_a slot] 0] - 3.0}]
set shield_x2 [expr {2 * $axis - $shield_x1}]
lassign [dict get $info xint_diff_a extent] - plate_y1 - -
set plate_y1 [expr {$plate_y1 + [dict get $y_of xint_diff_a]}]
rect nwell $shield_x1 [expr {$plate_y1 - 10.0}] $shield_x2 $channel_y1
lassign [dict get $spans int_p] span_p1 span_p2
lassign [dict get $spans int_n] span_n1 span_n2
set shield_reach [expr {max($axis - min($span_p1, $span_n1), max($span_p2, $span_n2) - $axis) + 4.0}]
rect nwell [expr {$axis - $shield_reach}] 1.3 [expr {$axis + $shield_reach}] [expr {$base_a - 1.3}]

# The band's n-well reaches closer to each row except within 1.27 um of a PMOS well. Those
# gaps are taken from both halves and mirrored, since the preset logic is not symmetric.
proc clear_runs {row_slots lo hi} {
    global info x_of axis
    set blocked {}
    foreach slot $row_slots {
        set name [lindex $slot 0]
        if {[dict get $info $name kind] ne "pmos"} continue
        lassign [dict get $info $name extent] ex1 - ex2 -
        set x1 [expr {$ex1 + [dict get $x_of $name] - 1.3}]
        set x2 [expr {$ex2 + [dict get $x_of $name] + 1.3}]
        lappend blocked [list $x1 $x2] [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]]
    }
    set runs [list [list $lo $hi]]
    foreach block $blocked {
        lassign $block b1 b2
        set next {}
        foreach run $runs {
            lassign $run r1 r2
            if {$b2 <= $r1 || $b1 >= $r2} {lappend next $run; continue}
            if {$b1 > $r1} {lappend next [list $r1 $b1]}
            if {$b2 < $r2} {lappend next [list $b2 $r2]}
        }
        set runs $next
    }
    return [lmap run $runs {if {[lindex $run 1] - [lindex $run 0] < 1.3} continue; set run}]
}
foreach run [clear_runs $slots_a [expr {$axis - $shield_reach}] [expr {$axis + $shield_reach}]] {
    rect nwell [lindex $run 0] [expr {$base_a - 1.5}] [lindex $run 1] [expr {$base_a - 0.4}]
}
foreach run [clear_runs $slots_b [expr {$axis - $shield_reach}] [expr {$axis + $shield_reach}]] {
    rect nwell [lindex $run 0] 0.4 [lindex $run 1] 1.5
}

# its tap, on the axis between the plates, drops on metal3 to the lower vdd rail
set tap_y [expr {$plate_y1 + 1.0}]
square nsubdiff $axis $tap_y 0.8
square nsubdiffcont $axis $tap_y 0.56
square li $axis $tap_y 0.8
square viali $axis $tap_y 0.4
square via1 $axis $tap_y 0.4
square via2 $axis $tap_y 0.4
set vdd_y [dict get $rail_y b,vdd]
rect metal3 [expr {$axis - $pad / 2}] [expr {$vdd_y - $pad / 2}] [expr {$axis + $pad / 2}] [expr {$tap_y + $pad / 2}]
square via3 $axis $vdd_y $pad

# The trim resistor's int riser climbs its whole length over the resistor's p-tap ring, so a
# metal1 strip on vdd runs under it, from the lower vdd rail to just short of the ring's own
# metal1 bar.
foreach half {p n} {
    set name xgate_$half
    set dy [dict get $y_of $name]
    foreach riser $risers {
        lassign $riser net column - owner
        if {$net eq "int_$half" && $owner eq $name} break
    }
    foreach term [dict get $info $name terms] {
        lassign $term net layer y1
        if {$net eq "vss" && $layer eq "metal1"} {set strip_top [expr {$y1 + $dy - 0.3}]}
    }
    rect metal1 [expr {$column - $pad / 2}] [expr {$vdd_y - $pad / 2}] [expr {$column + $pad / 2}] $strip_top
    square via1 $column $vdd_y $pad
    square via2 $column $vdd_y $pad
    square via3 $column $vdd_y $pad
    rect metal3 [expr {$column - $pad / 2}] [expr {$vdd_y - 0.4}] [expr {$column + $pad / 2}] [expr {$vdd_y + 0.4}]
}

# supply rails, joined by wide metal3 straps at both sides in mirrored order, vss innermost,
# so that the outermost risers of the two halves see the same supplies
set columns [lmap r $risers {lindex $r 1}]
set column_min [tcl::mathfunc::min {*}$columns]
set column_max [tcl::mathfunc::max {*}$columns]
set ends [lmap s [concat $slots_a $slots_b] {lrange $s 1 2}]
set ring_left [expr {[tcl::mathfunc::min {*}[lmap e $ends {lindex $e 0}]] - 1.0}]
set ring_right [expr {[tcl::mathfunc::max {*}[lmap e $ends {lindex $e 1}]] + 1.0}]
# A deep n-well's own ring reaches 1.43 um past its p-wells, and the p-tap ring keeps clear of it.
foreach frame [concat $frames_a $frames_b] {
    lassign $frame - - wx1 wx2
    set ring_left [expr {min($ring_left, $wx1 - 1.43 - 1.2)}]
    set ring_right [expr {max($ring_right, $wx2 + 1.43 + 1.2)}]
}
set strap_offset [dict create vss 3.0 vdd 6.0 vbp 9.0]
set straps [dict create]
foreach net $power_nets {
    set offset [dict get $strap_offset $net]
    dict set straps $net [list [expr {$column_min - $offset}] [expr {$column_max + $offset}]]
}
# A vss strap that lands just beside a ring's tie breaks metal3 spacing, so it is moved onto the tie.
lassign [dict get $straps vss] x_left x_right
foreach wall [list $ring_left $ring_right] {
    foreach side {x_left x_right} {
        set gap [expr {abs([set $side] - $wall)}]
        if {$gap > 0.0 && $gap < 1.6} {set $side $wall}
    }
}
dict set straps vss [list $x_left $x_right]
set outer [expr {[tcl::mathfunc::max {*}[dict values $strap_offset]]}]
set rail_x1 [expr {min($column_min - $outer, $ring_left) - 1.0}]
set rail_x2 [expr {max($column_max + $outer, $ring_right) + 1.0}]
foreach net $power_nets {
    foreach row {a b} {
        set y [dict get $rail_y $row,$net]
        rect metal4 $rail_x1 [expr {$y - $rail_width / 2}] $rail_x2 [expr {$y + $rail_width / 2}]
    }
    foreach strap [dict get $straps $net] {
        foreach row {a b} {
            set y [dict get $rail_y $row,$net]
            rect via3 [expr {$strap - 0.6}] [expr {$y - 0.3}] [expr {$strap + 0.6}] [expr {$y + 0.3}]
        }
        rect metal3 [expr {$strap - 1.0}] [expr {[dict get $rail_y b,$net] - $rail_width / 2}] \
            [expr {$strap + 1.0}] [expr {[dict get $rail_y a,$net] + $rail_width / 2}]
    }
}

# guard rings
# One p-tap ring round the block, clear of any deep n-well's own ring. Its top and bottom
# runs lie under the vss rails and are tied to them at each side, and its sides jog across
# the band below every metal the band uses.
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
set ring_jog [expr {($channel_y1 + $channel_y2) / 2.0}]
set walls [list [list $ring_left $ring_left]]
foreach wall_a $walls_a wall_b $walls_b {
    lappend walls [list [lindex $wall_a 1] [lindex $wall_b 1]]
}
lappend walls [list $ring_right $ring_right]
tap_run $ring_left $ring_top $ring_right $ring_top
tap_run $ring_left $ring_bottom $ring_right $ring_bottom
foreach wall $walls {
    lassign $wall xa xb
    tap_run $xa $ring_top $xa $ring_jog
    tap_run $xa $ring_jog $xb $ring_jog
    tap_run $xb $ring_jog $xb $ring_bottom
    tap_tie $xa $ring_top
    tap_tie $xb $ring_bottom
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
        set y [track_y $port $a]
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

# slot centres, for checking the matching
set places_file [open [file rootname $out_gds].places w]
puts $places_file "# part row x_um"
foreach row {a b} {
    foreach slot [set slots_$row] {
        lassign $slot name x1 x2
        puts $places_file [format "%s %s %.3f" $name $row [expr {($x1 + $x2) / 2.0}]]
    }
}
close $places_file

select top cell
puts "$top_cell: [llength [dict keys $parts]] parts, [llength $risers] risers, $band_tracks band tracks, $static_tracks static tracks"
puts "$top_cell: bbox [box values]"
gds write $out_gds
quit -noprompt

