# Drawn core of the bootstrapped switch, built into build/layout by make layout

# devices in row order: name, model, w, l, drain, gate, source, body
# The body picks the well: vss in the substrate, pw in the isolated p-well, bt or vdd in an n-well.
set devices {
    XD1   nfet 1    0.5 vdd   dblx   dbl   vss
    XD2   nfet 1    0.5 vdd   dbl    dblx  vss
    XD3   nfet 0.42 0.5 vdd   vdd    dbl   vss
    XD4   nfet 0.42 0.5 vdd   vdd    dblx  vss
    XNP   nfet 1    0.5 bt    dbl    vdd   vss
    XNPI  nfet 0.42 1   vdd   vdd    gi    vss
    XNPO  nfet 0.42 1   vdd   vdd    go    vss
    XNBHO nfet 0.42 1   gob   hold_b vss   vss
    XNBH  nfet 1    1   bb    hold_b vss   vss
    XK2n  nfet 4    0.5 kick  kick_b vss   vss
    XNPB  nfet 0.42 0.5 pg    kick_b bb    vss
    XTN   nfet 4    0.5 gtie  hold_w vss   vss
    XTG   nfet 4    0.5 gtie  hold_g vss   vss
    XNWH  nfet 6    0.5 pw    hold_w vss   vss
    XNG   nfet 6    0.5 g     hold_g vss   vss
    XWI   nfet 0.42 4   tin   bt     pw    pw
    XTI   nfet 4    0.5 tin   go     pw    pw
    XSI   nfet 4    0.5 in    gtie   tin   pw
    XNBF  nfet 16   0.5 bb    g      in    pw
    XMS   nfet 12   0.5 out   g      in    pw
    XNPG  nfet 4    0.5 pg    g      in    pw
    XNL   nfet 0.42 0.5 lift  g      pg    pw
    XNBFO nfet 4    0.5 gob   g      out   pw
    XSO   nfet 4    0.5 out   gtie   tout  pw
    XTO   nfet 4    0.5 tout  gi     pw    pw
    XWO   nfet 0.42 4   tout  bt     pw    pw
    XMP   pfet 10   0.5 g     pg     bt    bt
    XMLS  pfet 0.42 4   pg    g      bt    bt
    XLH1  pfet 4    0.5 lift  g      bt    bt
    XLH2  pfet 4    0.5 pg    kick_b lift  bt
    XTP   pfet 2    0.5 gtie  pg     bt    bt
    XK2p  pfet 2    0.5 kick  kick_b vdd   vdd
}

# MIM capacitors, square, left to right above the tracks: name, side, top plate, bottom plate, and the
# device whose left edge each one starts over
set capacitors {
    XCBB  16 bb   vss   XD1
    XCD1  12 dbl  pre   XD1
    XCD2  12 dblx pre_b XD1
    XCB   34 bt   bb    XTI
    XCK   12 pg   kick  XMP
    XCGI  8  gi   bb    XMP
    XCGO  8  go   gob   XMP
}

set ports {in out pw bt pre pre_b hold_b hold_g hold_w kick_b vdd vss}
set inner {bb g pg gtie lift kick dbl dblx gi go gob tin tout}

# track order from the devices up
# pg lies next to kick, because every other neighbour loads the turn-on kick.
# lift lies between pg and bt. Beside gtie, which falls with the gate at hold entry, it was coupled 0.3 V
# below the p-well.
set tracks {vss hold_w hold_g hold_b kick_b kick pg lift bt g gtie bb in out pw tin tout gi go gob vdd dbl dblx pre pre_b}

# spacing, um
set device_gap 1.2
set track_pitch 1.2
set cap_gap 3.0

file mkdir build/layout
cd build/layout
load bsw_core
box 0 0 0 0

proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {x y half} {
    box [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
}

proc via1 {x y} {square $x $y 0.13; sky130::via1_draw}
proc via2 {x y} {square $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {square $x $y 0.16; sky130::via3_draw}
proc mcon {x y} {square $x $y 0.085; sky130::mcon_draw}

# Every terminal is a vertical line from its device up to the track of its net (or down from a
# capacitor); the tracks are drawn once all lines are known.
set risers {}

proc riser {net x y layer} {
    global risers
    lappend risers [list $net $x $y $layer]
}

# first x from start towards stop that keeps a capacitor's line clear of every other line
proc free_x {start stop} {
    global risers
    set step [expr {$stop > $start ? 0.05 : -0.05}]
    for {set x $start} {($stop - $x) * $step >= 0} {set x [expr {$x + $step}]} {
        set clear 1
        foreach r $risers {
            if {abs([lindex $r 1] - $x) < 0.6} {set clear 0; break}
        }
        if {$clear} {return $x}
    }
    error "no room for a capacitor line between $start and $stop"
}

# guard ring corner: li to metal2
proc corner_tap {net x y} {
    mcon $x $y
    via1 $x $y
    riser $net $x $y metal2
}

# device row
set x 0.0
set previous ""
set groups {}
foreach {name model w l drain gate source body} $devices {
    if {$body ne $previous} {
        if {$previous ne ""} {
            lappend groups [list $previous $group_left $x]
            set x [expr {$x - $device_gap}]
        }
        # wells apart: guard ring and deep n-well around pw, wide gaps around the n-wells
        switch $body {
            pw  {set x [expr {$x + 6.5}]}
            bt  {set x [expr {$x + 9.0}]}
            vdd {set x [expr {$x + 5.0}]}
        }
        set group_left $x
        set previous $body
    }

    # ring centre line, drain and source strips and gate contact, as the kit's generator draws them
    set half_x [expr {$l / 2.0 + 0.815}]
    if {$model eq "nfet"} {
        set half_y [expr {$w / 2.0 + 0.81}]
        set offset 0.155
        set gate_y [expr {$w / 2.0 + 0.005}]
    } else {
        set half_y [expr {$w / 2.0 + 0.835}]
        set offset 0.18
        set gate_y [expr {$w / 2.0 + 0.025}]
    }
    set p [sky130::sky130_fd_pr__${model}_g5v0d10v5_defaults]
    dict set p w $w
    dict set p l $l
    dict set p botc 0
    box [grid $x] 0um [grid $x] 0um
    magic::gencell sky130::sky130_fd_pr__${model}_g5v0d10v5 $name {*}$p

    set cx [expr {$x + $half_x}]
    set cy $half_y
    set strip_x [expr {$l / 2.0 + 0.145}]
    set via_y [expr {$cy + $w / 2.0 - $offset - 0.2}]
    via1 [expr {$cx + $strip_x}] $via_y
    riser $drain [expr {$cx + $strip_x}] $via_y metal2
    via1 [expr {$cx - $strip_x}] $via_y
    riser $source [expr {$cx - $strip_x}] $via_y metal2
    # The gate line stays on metal1 up to its track, because a third metal2 line does not fit
    # between the drain and source lines of a 0.5 um device.
    riser $gate $cx [expr {$cy + $gate_y}] metal1
    corner_tap $body $x [expr {2 * $half_y}]

    dict set top $name [expr {2 * $half_y}]
    dict set left_edge $name $x
    set x [expr {$x + 2 * $half_x + $device_gap}]
}
lappend groups [list $previous $group_left $x]

# wells and rings
foreach group $groups {
    lassign $group body left right
    set right [expr {$right - $device_gap}]
    set height 0
    foreach {name model w l drain gate source b} $devices {
        if {$b eq $body} {set height [expr {max($height, [dict get $top $name])}]}
    }
    switch $body {
        pw {
            # deep n-well on in, inside a substrate guard ring on vss
            set margin 2.23
            box [grid [expr {$left - $margin}]] [grid -$margin] \
                [grid [expr {$right + $margin}]] [grid [expr {$height + $margin}]]
            sky130::mvdeep_nwell_draw
            corner_tap in [expr {$left - $margin - 0.03}] [expr {$height + $margin + 0.03}]
            set margin [expr {$margin + 2.2}]
            box [grid [expr {$left - $margin}]] [grid -$margin] \
                [grid [expr {$right + $margin}]] [grid [expr {$height + $margin}]]
            sky130::mvsubconn_guard_draw

            # Widen the ring's diffusion. As the kit draws it, the thick oxide along its top is narrower
            # than 0.6 um, which the kit's KLayout deck flags (hvi.1).
            set x0 [expr {$left - $margin}]
            set x1 [expr {$right + $margin}]
            set y0 [expr {-$margin}]
            set y1 [expr {$height + $margin}]
            rect mvpsd [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y0 + 0.25}]
            rect mvpsd [expr {$x0 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
            rect mvpsd [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x0 + 0.25}] [expr {$y1 + 0.25}]
            rect mvpsd [expr {$x1 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
            corner_tap vss [expr {$left - $margin}] [expr {$height + $margin}]
            set pw_top [expr {$height + $margin}]
        }
        bt - vdd {
            rect nwell [expr {$left - 0.8}] -0.8 [expr {$right + 0.8}] [expr {$height + 0.8}]
        }
    }
}

# tracks above the devices, one per net
set channel [expr {max($pw_top, [tcl::mathfunc::max {*}[dict values $top]] + 0.8) + 2.0}]
set index 0
foreach net $tracks {
    dict set track $net [expr {$channel + $index * $track_pitch}]
    incr index
}
set channel_top [expr {$channel + $index * $track_pitch + 1.0}]

# capacitors above the tracks
set x -1.0e9
set y [expr {$channel_top + 2.0}]
foreach {name side top_net bottom_net anchor} $capacitors {
    set x [expr {max($x, [dict get $left_edge $anchor])}]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    dict set p wmax 40
    dict set p lmax 40
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p

    # plate edges as the kit's generator draws them
    set cx [expr {$x + $side / 2.0 + 0.93}]
    set plate_bottom $y

    # bottom plate: metal3 tab down to metal2
    set bx [free_x [expr {$cx + $side / 2.0 + 0.5}] [expr {$cx - $side / 2.0}]]
    rect metal3 [expr {$bx - 0.2}] [expr {$plate_bottom - 1.0}] [expr {$bx + 0.2}] [expr {$plate_bottom + 0.1}]
    via2 $bx [expr {$plate_bottom - 0.8}]
    riser $bottom_net $bx [expr {$plate_bottom - 0.8}] metal2

    # top plate: metal4 tab down past the bottom plate, then to metal3 and metal2
    set tx [free_x [expr {$cx - $side / 2.0}] [expr {$cx + $side / 2.0 - 1.2}]]
    set m4_bottom [expr {$y + 0.2 + 0.195}]
    rect metal4 [expr {$tx - 0.2}] [expr {$plate_bottom - 1.9}] [expr {$tx + 0.2}] [expr {$m4_bottom + 0.5}]
    via3 $tx [expr {$plate_bottom - 1.7}]
    rect metal3 [expr {$tx - 0.21}] [expr {$plate_bottom - 2.6}] [expr {$tx + 0.21}] [expr {$plate_bottom - 1.54}]
    via2 $tx [expr {$plate_bottom - 2.4}]
    riser $top_net $tx [expr {$plate_bottom - 2.4}] metal2

    set x [expr {$x + $side + 1.86 + $cap_gap}]
}

# lines to the tracks, and the tracks
foreach r $risers {
    lassign $r net rx ry layer
    set ty [dict get $track $net]
    lappend span($net) $rx
    if {$layer eq "metal2"} {
        rect metal2 [expr {$rx - 0.1}] [expr {min($ry, $ty)}] [expr {$rx + 0.1}] [expr {max($ry, $ty)}]
        via2 $rx $ty
        continue
    }
    rect metal1 [expr {$rx - 0.115}] $ry [expr {$rx + 0.115}] $ty
    via1 $rx $ty

    # A gate tied to its own drain or source is too close for a second via2: join its line instead.
    set joined 0
    foreach other $risers {
        lassign $other other_net ox oy other_layer
        if {$other_net eq $net && $other_layer eq "metal2" && abs($ox - $rx) < 0.8} {
            rect metal2 [expr {min($ox, $rx)}] [expr {$ty - 0.225}] [expr {max($ox, $rx)}] [expr {$ty + 0.225}]
            set joined 1
        }
    }
    if {!$joined} {via2 $rx $ty}
}
set number 1
foreach net [concat $ports $inner] {
    set ty [dict get $track $net]
    set left [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}]
    set right [expr {max([tcl::mathfunc::max {*}$span($net)] + 0.3, $left + 1.5)}]
    rect metal3 $left [expr {$ty - 0.165}] $right [expr {$ty + 0.165}]
    box [grid $left] [grid [expr {$ty - 0.165}]] [grid [expr {$left + 0.6}]] [grid [expr {$ty + 0.165}]]
    label $net FreeSans 60 0 0 0 c metal3
    if {$net in $ports} {
        port make $number
        incr number
    }
}

select top cell
save bsw_core
catch {cellname delete (UNNAMED)}
writeall force
gds write bsw_core.gds
quit -noprompt
