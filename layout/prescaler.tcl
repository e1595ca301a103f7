# ------------------------------------------------------------------
# prescaler.tcl: Magic layout of the injection-locked prescaler
# ------------------------------------------------------------------

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
drc off
snap internal

# ---------------------------------------------------------------- paint

proc um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

# Every shape carries its net for the reader; Magic finds the nets itself.
proc rect {layer x1 y1 x2 y2 {net ""}} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Centres are snapped first so that both edges round alike.  Cut sizes
# are Magic's, which include the 0.055 (via1), 0.04 (via2) and
# 0.06 (via3) enclosure; the metals add the directional overlap.  The
# via3 pads meet the 0.24 um2 area of m3 and m4 on their own.
proc via1 {x y net} {
    set x [um $x]
    set y [um $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] $net
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $net
}

proc via2 {x y net} {
    set x [um $x]
    set y [um $y]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}] $net
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}] $net
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] $net
}

proc via3 {x y net} {
    set x [um $x]
    set y [um $y]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $net
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $net
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $net
}

proc hwire {layer x1 x2 y width net} {
    set y [um $y]
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}] $net
}

proc vwire {layer x y1 y2 width net} {
    set x [um $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}] $net
}

# Tap ring of outer edge x0 y0 x1 y1, 0.41 wide.  Contacts stop short of
# the corners, and mcon sits on the top and bottom sides only because the
# left and right sides take the via1 of the supply tracks.
proc tapring {kind x0 y0 x1 y1 net} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.37}] $x0 [expr {$y1 - 0.37}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.37}] $y1 [expr {$x1 - 0.37}] $y0 $x1 $y1] {
        rect m1 $a $b $c $d $net
    }
    foreach y [list [expr {$y0 + 0.12}] [expr {$y1 - 0.29}]] {
        rect mcon [expr {$x0 + 0.6}] $y [expr {$x1 - 0.6}] [expr {$y + 0.17}] $net
        rect $contact [expr {$x0 + 0.6}] $y [expr {$x1 - 0.6}] [expr {$y + 0.17}] $net
    }
    foreach x [list [expr {$x0 + 0.12}] [expr {$x1 - 0.29}]] {
        rect $contact $x [expr {$y0 + 0.6}] [expr {$x + 0.17}] [expr {$y1 - 0.6}] $net
    }
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.41}] $x0 [expr {$y1 - 0.41}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.41}] $y1 [expr {$x1 - 0.41}] $y0 $x1 $y1] {
        rect $diffusion $a $b $c $d $net
        rect li $a $b $c $d $net
    }
}

# A tap bar across a region, between the gate channel of one row and the
# source and drain channel of the next, where no stub crosses it.
proc tapbar {kind y width net} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect m1 0.3 [expr {$y + 0.04}] [expr {$width - 0.3}] [expr {$y + 0.37}] $net
    rect mcon 0.8 [expr {$y + 0.12}] [expr {$width - 0.8}] [expr {$y + 0.29}] $net
    rect $contact 0.8 [expr {$y + 0.12}] [expr {$width - 0.8}] [expr {$y + 0.29}] $net
    rect $diffusion 0.3 $y [expr {$width - 0.3}] [expr {$y + 0.41}] $net
    rect li 0.3 [expr {$y + 0.04}] [expr {$width - 0.3}] [expr {$y + 0.37}] $net
}

# ---------------------------------------------------------------- kit devices

array set generator {
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
    r  sky130_fd_pr__res_high_po_0p35
    c  sky130_fd_pr__cap_mim_m3_1
}

proc cellname_for {kind parameters} {
    set name $kind
    foreach key {w l nf} {
        if {[dict exists $parameters $key]} {
            append name _$key[string map {. p} [dict get $parameters $key]]
        }
    }
    return $name
}

# Draws one device with the kit's own procedure in a cell of its own and
# returns the cell and the lower left corner of its diffusion (or of the
# resistor body, or of the capacitor top plate) in that cell.
proc device {kind parameters} {
    global generator origin
    set name [cellname_for $kind $parameters]
    if {![info exists origin($name)]} {
        load $name
        set procedure sky130::$generator($kind)
        ${procedure}_draw [dict merge [${procedure}_defaults] $parameters]
        save $name
        set origin($name) [lower_left $name.mag [dict get {n ndiff nl ndiff p pdiff pl pdiff r ppolyres c mimcap} $kind]]
    }
    return [list $name {*}$origin($name)]
}

proc lower_left {file layer} {
    set handle [open $file]
    set scale 100.0
    set xmin 1e9
    set ymin 1e9
    set section ""
    foreach line [split [read $handle] \n] {
        regexp {^magscale (\d+) (\d+)} $line -> numerator denominator
        if {[info exists denominator]} {set scale [expr {100.0 * $denominator / $numerator}]}
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section eq $layer && [regexp {^rect (\S+) (\S+)} $line -> x y]} {
            set xmin [expr {min($xmin, $x / $scale)}]
            set ymin [expr {min($ymin, $y / $scale)}]
        }
    }
    close $handle
    return [list $xmin $ymin]
}

proc place {cell x y {name ""}} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0
    if {$name ne ""} {identify $name}
}

# ---------------------------------------------------------------- blocks

# A block is a stack of guard-ringed regions, each filling the width less
# an optional margin.  Each row of devices has its gate pads on top, a
# channel of m2 tracks below for sources and drains and one above for
# gates, and m1 stubs that reach the tracks.  Channels are named by region,
# row and side (0.0s, 0.0g).  An m3 line joins the tracks of its net in the
# channels it lists, or in all.  A bus net runs the full width wherever it
# has a track of its own.  A device is given as type, W and L of a finger,
# fingers, left edge of its diffusion, then the nets of its source and
# drain strips and of its gates from the left.
set pitch 0.46

proc track_add {net y x channel} {
    upvar 1 segments segments channel_of channel_of
    dict lappend segments "$y $net" $x
    dict set channel_of "$y $net" $channel
}

proc build_block {name width regions lines buses} {
    global pitch track height
    foreach region $regions {
        foreach row [lindex $region 2] {
            if {$row eq "tap"} continue
            foreach device [lindex $row 2] {
                lassign $device type w l nf
                device $type [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
            }
        }
    }
    load $name
    set segments [dict create]
    set channel_of [dict create]
    set stubs {}
    set vias {}
    set rings {}
    set y 0.0
    set region_index 0
    foreach region $regions {
        lassign $region kind ring_net rows gap margin
        if {$gap eq ""} {set gap 0.6}
        if {$margin eq ""} {set margin 0.0}
        set inset [expr {$margin + ($kind eq "n" ? 0.18 : 0.0)}]
        set bottom $y
        set next [expr {$bottom + $inset - $margin + 0.69}]
        set row_index 0
        foreach row $rows {
            if {$row eq "tap"} {
                set strip [expr {$next - 0.16}]
                tapbar $kind $strip $width $ring_net
                set next [expr {$strip + 0.71}]
                continue
            }
            lassign $row sd_tracks gate_tracks devices
            set channel $region_index.$row_index
            set sd_y {}
            foreach nets $sd_tracks {
                foreach net $nets {dict set sd_y $net $next}
                set next [expr {$next + $pitch}]
            }
            set w_max 0
            foreach device $devices {set w_max [expr {max($w_max, [lindex $device 1])}]}
            set top [expr {$next - $pitch + 0.30 + $w_max}]
            set pad [expr {$top + ($kind eq "n" ? 0.32 : 0.275)}]
            set next [expr {$pad + 0.435}]
            set gate_y {}
            foreach nets $gate_tracks {
                foreach net $nets {dict set gate_y $net $next}
                set next [expr {$next + $pitch}]
            }
            foreach device $devices {
                lassign $device type w l nf x strips gates
                set finger [expr {$l + 0.29}]
                if {$l < 0.185 && $nf > 1} {error "$name: fingers of L $l need interleaved contacts"}
                if {$x < 0.8 + $inset || $x + $nf * $finger + 0.29 > $width - 0.8 - $inset} {
                    error "$name: device at $x runs into the ring"
                }
                lassign [device $type [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]] cell x0 y0
                place $cell [expr {$x - $x0}] [expr {$top - $w - $y0}]
                set k 0
                foreach net $strips {
                    set sx [expr {$x + 0.145 + $k * $finger}]
                    incr k
                    set ty [dict get $sd_y $net]
                    lappend stubs [list ${channel}s $sx [expr {$ty - 0.16}] [expr {$top - $w + 0.03}] $net]
                    lappend vias [list 1 $sx $ty $net]
                    track_add $net $ty $sx ${channel}s
                }
                set k 0
                foreach net $gates {
                    set gx [expr {$x + 0.29 + $l / 2.0 + $k * $finger}]
                    incr k
                    set ty [dict get $gate_y $net]
                    lappend stubs [list ${channel}g $gx [expr {$pad + 0.09}] [expr {$ty + 0.16}] $net]
                    lappend vias [list 1 $gx $ty $net]
                    track_add $net $ty $gx ${channel}g
                }
            }
            incr row_index
        }
        set top_edge [expr {$next - $pitch + 0.30 + 0.37 + $inset - $margin}]
        lappend rings [list $kind $ring_net $bottom $top_edge $inset $margin]
        set y [expr {$top_edge + $gap}]
        incr region_index
    }
    set height($name) [lindex [lindex $rings end] 3]

    # supply tracks reach the ring of their region
    foreach ring $rings {
        lassign $ring kind ring_net bottom top_edge inset margin
        dict for {key xs} $segments {
            lassign $key ty net
            if {$net ne $ring_net || $ty < $bottom || $ty > $top_edge} continue
            foreach x [list [expr {$inset + 0.185}] [expr {$width - $inset - 0.185}]] {
                lappend vias [list 1 $x $ty $net]
                track_add $net $ty $x [dict get $channel_of $key]
            }
        }
    }

    # m3 lines
    set drawn_lines {}
    foreach line $lines {
        lassign $line net x ends channels
        set ys {}
        dict for {key xs} $segments {
            lassign $key ty track_net
            if {$track_net ne $net} continue
            if {$channels ne "" && [dict get $channel_of $key] ni $channels} continue
            foreach via_x $xs {
                if {abs($via_x - $x) < 0.3} {error "$name: via2 of $net at $x lands next to a via1"}
            }
            lappend ys $ty
            lappend vias [list 2 $x $ty $net]
        }
        if {$ys eq ""} {error "$name: $net has no track for its m3 line"}
        foreach ty $ys {track_add $net $ty $x [dict get $channel_of "$ty $net"]}
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {"bottom" in $ends} {set low 0.0}
        if {"top" in $ends} {set high $height($name)}
        foreach other $drawn_lines {
            lassign $other other_x other_low other_high other_net
            if {abs($other_x - $x) < 0.64 && $low < $other_high && $other_low < $high} {
                error "$name: m3 lines of $net and $other_net are too close"
            }
        }
        lappend drawn_lines [list $x $low $high $net]
        vwire m3 $x $low $high 0.34 $net
    }

    # m2 tracks, checked for overlap along each track
    set extents {}
    set sharing [dict create]
    dict for {key xs} $segments {dict incr sharing [lindex $key 0]}
    dict for {key xs} $segments {
        lassign $key ty net
        if {$net in $buses && [dict get $sharing $ty] == 1} {
            lappend extents [list $ty 0.0 $width $net]
        } else {
            lappend extents [list $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $net]
        }
        lappend track($name,$net) $ty
    }
    foreach a $extents {
        lassign $a ty left right net
        foreach b $extents {
            lassign $b other_y other_left other_right other_net
            if {$net ne $other_net && $ty == $other_y && $left < $other_right + 0.14 && $other_left < $right + 0.14} {
                error "$name: tracks of $net and $other_net meet at y $ty"
            }
        }
        hwire m2 $left $right $ty 0.28 $net
    }

    # m1 stubs, checked for spacing within each channel
    foreach a $stubs {
        lassign $a channel x y1 y2 net
        foreach b $stubs {
            lassign $b other_channel other_x
            if {$channel eq $other_channel && $x != $other_x && abs($x - $other_x) < 0.40} {
                error "$name: stubs at $x and $other_x are too close"
            }
        }
        vwire m1 $x $y1 $y2 0.23 $net
    }

    foreach ring $rings {
        lassign $ring kind ring_net bottom top_edge inset margin
        if {$kind eq "n"} {
            rect nwell $margin $bottom [expr {$width - $margin}] $top_edge $ring_net
        }
        set ring_inset [expr {$inset - $margin}]
        tapring $kind $inset [expr {$bottom + $ring_inset}] [expr {$width - $inset}] [expr {$top_edge - $ring_inset}] $ring_net
    }
    foreach via $vias {
        lassign $via level x y net
        via$level $x $y $net
    }
    save $name
}

# ---------------------------------------------------------------- ring cell

# The four ring cells and the replica are this one cell, placed alike.
# The tail track runs between the two output tracks to part them.
proc ring_cell {} {
    build_block psc_cell 11.5 {
        {p vss {{
            {{vss} {outn} {ltail tail} {outp}}
            {{outn inp} {outp inn} {vbn}}
            {
                {n  2.25 0.5  1 0.9   {vss ltail}                 {vbn}}
                {n  2    0.5  2 2.58  {outp ltail outn}           {outn outp}}
                {n  2.5  0.4  4 5.3   {outp tail outn tail outp}  {inn inp inp inn}}
                {n  4    0.5  1 9.5   {tail vss}                  {vbn}}
            }
        }}}
        {n vdd {{
            {{vdd} {outn outp}}
            {{outn inj outp} {vctrl}}
            {
                {pl 2    0.35 2 3.115 {vdd outn vdd}  {outn vctrl}}
                {pl 2.5  0.35 1 5.285 {outn outp}     {inj}}
                {pl 2    0.35 2 6.815 {vdd outp vdd}  {vctrl outp}}
            }
        }}}
    } {
        {outn  2.75 {top bottom}}
        {outp  8.55 {top bottom} {0.0s 1.0s 1.0g}}
        {outp  4.35 {}           {0.0s 0.0g}}
        {inj   5.3  top}
        {inp   6.1  top}
        {inn   6.98 top}
        {vbn   1.95 bottom}
        {vctrl 9.3  bottom}
        {vdd   10.3 bottom}
    } {vss vdd vbn vctrl}
}

# ---------------------------------------------------------------- converter

# Drawn upside down against the ring cell so that the two p rings abut.
proc converter {} {
    build_block psc_conv 11.5 {
        {n vdd {{
            {{vdd} {out mirror}}
            {{mirror}}
            {
                {p  2    0.15 1 4.7   {out vdd}     {mirror}}
                {p  2    0.15 1 6.1   {vdd mirror}  {mirror}}
            }
        }}}
        {p vss {{
            {{vss} {tail} {out mirror}}
            {{inn inp} {vbn}}
            {
                {n  2    0.15 1 4.0   {out tail}    {inn}}
                {n  2    0.15 1 5.6   {tail mirror} {inp}}
                {n  2    0.5  1 7.0   {tail vss}    {vbn}}
            }
        }}}
    } {
        {inn    2.75 top}
        {inp    8.55 top}
        {out    3.8  bottom}
        {mirror 5.75}
        {vbn    1.95 top}
        {vdd    10.3 {top bottom}}
        {vss    0.9  bottom}
    } {vss vdd vbn}
}

# ---------------------------------------------------------------- output inverters

proc output_stage {} {
    build_block psc_out 11.5 {
        {p vss {{
            {{vss} {c2 clk600}}
            {{c1 c2}}
            {
                {n  1    0.15 1 4.4   {c2 vss}      {c1}}
                {n  2    0.15 1 6.0   {vss clk600}  {c2}}
            }
        }}}
        {n vdd {{
            {{vdd} {c2 clk600}}
            {{c1 c2}}
            {
                {p  2    0.15 1 4.4   {c2 vdd}      {c1}}
                {p  4    0.15 1 6.0   {vdd clk600}  {c2}}
            }
        }}}
    } {
        {c1     3.8  top}
        {c2     5.5}
        {clk600 7.0  bottom}
        {vdd    10.3 top}
        {vss    0.9  top}
    } {vss vdd}
}

# ---------------------------------------------------------------- replica amplifier

# The input pair sits in a well of its own, tied to the tail.  Both wells
# are held 1.4 inside the block edge, clear of the converter's well.
proc amplifier {} {
    build_block psc_amp 11.5 {
        {n vdd {{
            {{vdd} {source}}
            {{bias}}
            {
                {p  4    1    4 3.0   {vdd source vdd source vdd}  {bias bias bias bias}}
            }
        }} 1.4 1.4}
        {n source {{
            {{source} {left} {out}}
            {{inp} {inn}}
            {
                {pl 2    0.5  4 4.0   {left source out source left}  {inp inn inn inp}}
            }
        }} 0.6 1.4}
        {p vss {{
            {{vss} {left} {out}}
            {{left}}
            {
                {n  1    1    4 2.9   {left vss out vss left}  {left left left left}}
            }
        }}}
    } {
        {inp    2.75 top}
        {out    1.95 top}
        {inn    9.3  top}
        {vdd    10.3 top}
        {left   8.6}
        {source 1.2}
        {bias   2.2  bottom}
    } {vss vdd}
}

# ---------------------------------------------------------------- compensation generator

# Rows from the bottom: trim units (C B C A C B C, so the three weights
# share a centre) with their switches, the stage and base-current
# devices, a tap bar, then the 1:8 mirror as a 3 x 3 array of units with
# M1 in the middle.  The p-channel mirror M3/M4 is interdigitated ABBA.
proc generator {} {
    build_block psc_gen 32 [list \
        [list p vss [list \
            [list {{vss} {t2} {t1} {t0 pb} {vctrl}} {{diode} {start trim[0] trim[1] trim[2]}} {
                {n  0.42 1    1 1.0   {pb vss}    {start}}
                {n  1.25 1    1 3.0   {t2 vss}    {diode}}
                {n  1.25 1    1 5.18  {t1 vss}    {diode}}
                {n  1.25 1    1 7.36  {t2 vss}    {diode}}
                {n  1.25 1    1 9.54  {t0 vss}    {diode}}
                {n  1.25 1    1 11.72 {t2 vss}    {diode}}
                {n  1.25 1    1 13.9  {t1 vss}    {diode}}
                {n  1.25 1    1 16.08 {t2 vss}    {diode}}
                {n  0.42 0.15 1 18.5  {t0 vctrl}  {trim[0]}}
                {n  0.42 0.15 1 19.83 {t1 vctrl}  {trim[1]}}
                {n  0.42 0.15 1 21.16 {t2 vctrl}  {trim[2]}}
            }] \
            [list {{vss} {start vctrl stage}} {{diode}} [list \
                {n  4    1    4 1.2   {vss start vss start vss}  {diode diode diode diode}} \
                {n  3.8  1    2 7.25  {vss vctrl vss}            {diode diode}} \
                [list n 4 1 14 10.7 [concat [lrepeat 7 vss stage] vss] [lrepeat 14 diode]] \
            ]] \
            tap \
            [list {{source} {pb}} {{diode}} [mirror_row {M2 M2 M2}]] \
            [list {{vss} {source} {pb} {diode}} {{diode}} [mirror_row {M2 M1 M2}]] \
            [list {{source} {pb}} {{diode}} [mirror_row {M2 M2 M2}]] \
        ]] \
        {n vdd {{
            {{vdd} {pb} {diode start stage}}
            {{pb gate vss}}
            {
                {p  2    1    4 2.0   {pb vdd diode vdd pb}  {pb pb pb pb}}
                {p  0.42 20   1 8.2   {start vdd}            {vss}}
                {pl 1.25 0.35 1 29.4  {stage vdd}            {gate}}
            }
        }}} \
    ] {
        {diode   1.5}
        {pb      3.4  top}
        {start   6.2}
        {vctrl   9.6  top}
        {trim[0] 18.3 bottom}
        {trim[1] 19.53 bottom}
        {trim[2] 20.86 bottom}
        {vss     25.5}
        {source  26.5 top}
        {vdd     27.7 top}
        {gate    29.2 top}
        {stage   30.6 top}
    } {vss vdd}
}

proc mirror_row {units} {
    set devices {}
    foreach unit $units x {7.2 13.25 19.3} {
        if {$unit eq "M1"} {
            lappend devices [list n 4 1 4 $x {vss diode vss diode vss} {diode diode diode diode}]
        } else {
            lappend devices [list n 4 1 4 $x {source pb source pb source} {diode diode diode diode}]
        }
    }
    return $devices
}

# ---------------------------------------------------------------- reference mirror and follower

proc reference {} {
    build_block psc_ref 12.6 {
        {p vss {{
            {{vss} {iref vdd} {vbs}}
            {{iref vctrl}}
            {
                {n  1    1    4 1.0   {vbs vss iref vss iref}  {iref iref iref iref}}
                {nl 4    0.15 1 7.0   {vdd vbs}  {vctrl}}
                {nl 4    0.15 1 8.33  {vbs vdd}  {vctrl}}
                {nl 4    0.15 1 9.66  {vdd vbs}  {vctrl}}
                {nl 4    0.15 1 10.99 {vbs vdd}  {vctrl}}
            }
        }}}
    } {
        {iref  0.7  top}
        {vbs   6.4  {top bottom}}
        {vctrl 10.4 bottom}
        {vdd   9.36 top}
    } {vss}
}

# ---------------------------------------------------------------- injection switches

# Spans the four ring columns; the g lines run through at the inj pins.
# The well stops 1.0 short of the left edge, where the reference's p ring
# abuts.
proc switches {} {
    build_block psc_sw 46 {
        {p vss {{
            {{vss} {g1 g3} {g2 g4} {en_b}}
            {{inj_en} {en_b}}
            {
                {n  0.5  0.15 1 2.2   {en_b vss}  {inj_en}}
                {n  1    0.15 1 10.5  {g1 g2}     {en_b}}
                {n  1    0.15 1 33.5  {g3 g4}     {en_b}}
            }
        }}}
        {n vdd {{
            {{vdd} {en_b}}
            {{inj_en}}
            {
                {p  1    0.15 1 2.2   {en_b vdd}  {inj_en}}
            }
        }} 0.6 1.0}
    } {
        {inj_en 1.6  top}
        {en_b   3.3}
        {g1     5.3  {top bottom}}
        {g2     16.8 {top bottom}}
        {g3     28.3 {top bottom}}
        {g4     39.8 {top bottom}}
    } {vss vdd}
}

# ---------------------------------------------------------------- resistor arrays

# Straight res_high_po segments at the kit's 0.83 pitch, bottoms aligned.
# Segments of one resistor are joined head to head by m2 links on a track
# of that resistor's own, alternately at the top and the bottom.  Ends on
# vss and the dummies tie into the ring; other ends leave as m3 pins at
# the bottom edge, those of top heads crossing over the array.
proc build_resistors {name order lengths ends} {
    global height pin extent
    foreach id [dict keys $lengths] {
        device r [list w 0.35 l [dict get $lengths $id] nx 1 guard 0]
    }
    load $name
    set body_bottom 3.46
    set width [expr {1.8 + 0.83 * ([llength $order] - 1) + 1.775}]
    set top_max 0
    set linked {}
    set segments [dict create]
    set k 0
    foreach id $order {
        set x [expr {1.8 + 0.83 * $k}]
        incr k
        lassign [device r [list w 0.35 l [dict get $lengths $id] nx 1 guard 0]] cell x0 y0
        place $cell [expr {$x - 0.175 - $x0}] [expr {$body_bottom - $y0}]
        set body_top [expr {$body_bottom + [dict get $lengths $id] - 0.16}]
        set top_max [expr {max($top_max, $body_top)}]
        dict lappend segments $id [list $x $body_top]
    }
    dict for {id strips} $segments {
        if {$id ne "d" && [llength $strips] > 1} {lappend linked $id}
    }
    set height($name) [expr {$top_max + 2.16 + 1.2 + 0.37}]
    set extent($name) $width
    set vias {}

    dict for {id strips} $segments {
        if {$id eq "d"} {
            foreach strip $strips {
                lassign $strip x body_top
                vwire m1 $x 0 1.35 0.23 vss
                vwire m1 $x [expr {$body_top + 2.11}] $height($name) 0.23 vss
            }
            continue
        }
        set index [lsearch $linked $id]
        if {$index > 3} {error "$name: no link track left for $id"}
        set count [llength $strips]
        for {set i 0} {$i < $count - 1} {incr i} {
            lassign [lindex $strips $i] xa top_a
            lassign [lindex $strips [expr {$i + 1}]] xb
            if {$i % 2 == 0} {
                set ty [expr {$top_a + 0.185 + 0.46 * $index}]
            } else {
                set ty [expr {$body_bottom - 0.185 - 0.46 * $index}]
            }
            hwire m2 $xa $xb $ty 0.28 $id.$i
            lappend vias [list 1 $xa $ty $id.$i] [list 1 $xb $ty $id.$i]
        }
        lassign [dict get $ends $id] from to
        set first [lindex $strips 0]
        set last [lindex $strips end]
        foreach {strip net side} [list $first $from bottom $last $to [expr {$count % 2 ? "top" : "bottom"}]] {
            lassign $strip x body_top
            if {$side eq "bottom"} {
                set head 1.35
                set via_y 0.8
            } else {
                set head [expr {$body_top + 2.11}]
                set via_y [expr {$body_top + 2.66}]
            }
            if {$net eq "vss"} {
                vwire m1 $x $head [expr {$side eq "bottom" ? 0 : $height($name)}] 0.23 vss
                continue
            }
            vwire m1 $x $head $via_y 0.23 $net
            vwire m3 $x 0 [expr {$via_y + 0.2}] 0.34 $net
            lappend vias [list 1 $x $via_y $net] [list 2 $x $via_y $net]
            lappend pin($name,$net) $x
        }
    }
    tapring p 0 0 $width $height($name) vss
    foreach via $vias {
        lassign $via level x y net
        via$level $x $y $net
    }
    save $name
}

# The generator's resistors.  R5 to R7 take the even places and R2/R3 and
# R4 share the odd ones, so the three that set the gate voltage are
# interleaved over the same 26 strips.
proc generator_resistors {} {
    set core {}
    foreach odd {a b a a b a b a a b a b a} {
        lappend core R567 [dict get {a R23 b R4} $odd]
    }
    build_resistors psc_gen_res [list d R1 {*}$core R8 R8 R8 d] {
        d    24.8325
        R1   24.11
        R23  24.8325
        R4   29.769
        R567 28.082
        R8   22.7467
    } {
        R1   {source vss}
        R23  {vdd gate}
        R4   {gate stage}
        R567 {gate vss}
        R8   {stage vctrl}
    }
}

# Injection bias, 200 k from vbs to each g, interleaved A B C D.
proc bias_resistors {} {
    set order d
    for {set i 0} {$i < 8} {incr i} {lappend order g1 g2 g3 g4}
    lappend order d
    build_resistors psc_bias_res $order {
        d  24.8325
        g1 24.8325
        g2 24.8325
        g3 24.8325
        g4 24.8325
    } {
        g1 {vbs g1}
        g2 {vbs g2}
        g3 {vbs g3}
        g4 {vbs g4}
    }
}

# ---------------------------------------------------------------- top cell

proc label_port {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2 $name
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

# A riser is an m3 line from y1 to y2 with a via2 at y2.
proc riser {net x y1 y2} {
    vwire m3 $x $y1 [expr {$y2 + ($y2 > $y1 ? 0.2 : -0.2)}] 0.34 $net
    via2 $x $y2 $net
}

proc capacitor {side x y} {
    lassign [device c [list w $side l $side]] cell x0 y0
    place $cell [expr {$x - $x0}] [expr {$y - $y0}]
}

proc prescaler_layout {} {
    global height track pin extent
    ring_cell
    converter
    output_stage
    amplifier
    generator
    reference
    switches
    generator_resistors
    bias_resistors
    foreach side {3.7 15.7 9.85} {device c [list w $side l $side]}
    load prescaler

    # ---------------------------------------------------- floorplan
    # The generator's channel to its resistors lies level with the ring
    # cells' vctrl bus, which it feeds straight.
    set x0 40.0
    set cell 11.5
    set channel_y [expr {$height(psc_gen) + 0.6}]
    set ring_y [expr {$channel_y + 0.46 * 5 - [lindex $track(psc_cell,vctrl) 0]}]
    set res_y [expr {$channel_y + 0.46 * 5 + 0.7}]
    set ring_top [expr {$ring_y + $height(psc_cell)}]
    set conv_y [expr {$ring_y - $height(psc_conv)}]
    set amp_y [expr {$ring_y - $height(psc_amp)}]
    set switch_y [expr {$ring_top + 5.0}]
    set cap_y [expr {$switch_y + $height(psc_sw) + 1.2}]
    set route_y [expr {$cap_y + 3.7 + 1.5}]
    set vbs_y [expr {$route_y + 0.46 * 5}]
    set bias_x [expr {$x0 + $cell + 8.0}]
    set bias_y [expr {$vbs_y + 0.76}]
    set ref_x [expr {$x0 - 1.1}]
    set ref_y [expr {$switch_y + 1.25}]
    set vss_x 33.5
    set vdd_x 34.5
    set pb_x 36.5
    for {set k 0} {$k < 5} {incr k} {set column($k) [expr {$x0 + $k * $cell}]}

    place psc_gen 0 0 gen
    place psc_gen_res 0 $res_y gen_res
    place psc_amp $x0 $amp_y amp
    place psc_out $column(4) [expr {$conv_y - $height(psc_out)}] out
    place psc_cell $column(0) $ring_y replica
    foreach k {1 2 3 4} name {x4 x5 x6 x7} conv {x9 x10 x11 x8} {
        place psc_cell $column($k) $ring_y $name
        place psc_conv $column($k) $conv_y $conv
    }
    place psc_sw $column(1) $switch_y sw
    place psc_bias_res $bias_x $bias_y bias_res
    place psc_ref $ref_x $ref_y ref
    foreach k {1 2 3 4} {capacitor 3.7 [expr {$column($k) + 5.3 - 1.85}] $cap_y}
    set c1_y [expr {$ring_y + 9.8}]
    set c6_y [expr {$conv_y - 0.6}]
    capacitor 15.7 [expr {$x0 + 59.0}] $c1_y
    capacitor 9.85 [expr {$x0 + 59.0}] $c6_y

    # ---------------------------------------------------- ring links
    # Straight links share three tracks; o4 closes the ring from x7 back
    # to x4 with its polarity crossed.  The tracks keep a free pitch
    # between them to halve the coupling of a stage's two outputs.
    set link_y [expr {$ring_top + 0.6}]
    foreach {net tr from_k from_x to_k to_x} {
        o1p 0 1 8.55 2 6.1    o2p 0 2 8.55 3 6.1    o3p 0 3 8.55 4 6.1
        o1n 1 1 2.75 2 6.98   o3n 1 3 2.75 4 6.98   o2n 2 2 2.75 3 6.98
        o4p 3 4 8.55 1 6.98   o4n 4 4 2.75 1 6.1
    } {
        set ty [expr {$link_y + 0.92 * $tr}]
        set xa [expr {$column($from_k) + $from_x}]
        set xb [expr {$column($to_k) + $to_x}]
        hwire m2 [expr {min($xa, $xb) - 0.2}] [expr {max($xa, $xb) + 0.2}] $ty 0.28 $net
        riser $net $xa $ring_top $ty
        riser $net $xb $ring_top $ty
    }

    # ---------------------------------------------------- injection
    foreach k {1 2 3 4} net {g1 g2 g3 g4} {
        set x [expr {$column($k) + 5.3}]
        vwire m3 $x $ring_top $switch_y 0.34 $net
        vwire m3 $x [expr {$switch_y + $height(psc_sw)}] [expr {$cap_y - 0.1}] 0.34 $net
    }
    set inj_n_y [expr {$cap_y - 0.7}]
    set inj_p_y [expr {$cap_y + 3.7 + 0.8}]
    foreach k {1 2 3 4} net {inj_p inj_n inj_p inj_n} {
        set x [expr {$column($k) + 5.3}]
        vwire m4 $x [expr {$cap_y + 1.85}] [expr {$net eq "inj_p" ? $inj_p_y : $inj_n_y}] 0.5 $net
    }
    hwire m4 [expr {$column(1) + 5.05}] [expr {$column(3) + 5.55}] $inj_p_y 0.5 inj_p
    hwire m4 [expr {$column(2) + 5.05}] [expr {$column(4) + 5.55}] $inj_n_y 0.5 inj_n

    # bias chains: g ends to the capacitor plates, vbs ends to the follower
    # g1 and g3 swing in phase, as do g2 and g4, so each pair shares
    # neighbouring tracks and a free track parts the two phases.  Side by
    # side, antiphase lines doubled their coupling and cut the gate swing.
    foreach k {1 2 3 4} net {g1 g2 g3 g4} row {0 3 1 4} {
        set ty [expr {$route_y + 0.46 * $row}]
        set xc [expr {$column($k) + 3.8}]
        set xp [expr {$bias_x + $pin(psc_bias_res,$net)}]
        riser $net $xc [expr {$cap_y + 3.6}] $ty
        riser $net $xp $bias_y $ty
        hwire m2 [expr {min($xc, $xp) - 0.2}] [expr {max($xc, $xp) + 0.2}] $ty 0.28 $net
    }
    set vbs_xs [list [expr {$ref_x + 6.4}]]
    foreach x $pin(psc_bias_res,vbs) {
        riser vbs [expr {$bias_x + $x}] $bias_y $vbs_y
        lappend vbs_xs [expr {$bias_x + $x}]
    }
    riser vbs [expr {$ref_x + 6.4}] [expr {$ref_y + $height(psc_ref)}] $vbs_y
    hwire m2 [expr {[tcl::mathfunc::min {*}$vbs_xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$vbs_xs] + 0.2}] $vbs_y 0.28 vbs

    # ---------------------------------------------------- generator channel
    # Tracks from the bottom: pb, source, vdd, gate, stage, vctrl.  The
    # vctrl track lies level with the ring cells' vctrl bus.
    set gen_top $height(psc_gen)
    set order {pb source vdd gate stage vctrl}
    foreach {net x} {pb 3.4 vctrl 9.6 source 26.5 vdd 27.7 gate 29.2 stage 30.6} {
        set ty [expr {$channel_y + 0.46 * [lsearch $order $net]}]
        riser $net $x $gen_top $ty
        lappend reach($net) $x
    }
    foreach net {source gate vdd stage vctrl} {
        set ty [expr {$channel_y + 0.46 * [lsearch $order $net]}]
        foreach x $pin(psc_gen_res,$net) {
            riser $net $x $res_y $ty
            lappend reach($net) $x
        }
    }
    lappend reach(pb) $pb_x
    lappend reach(vdd) $vdd_x
    lappend reach(vctrl) $x0
    foreach net $order {
        set ty [expr {$channel_y + 0.46 * [lsearch $order $net]}]
        hwire m2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] $ty 0.28 $net
    }
    via2 $vdd_x [expr {$channel_y + 0.46 * 2}] vdd

    # pb down to the amplifier's bias pin
    set pb_y [expr {$amp_y - 1.0}]
    via2 $pb_x $channel_y pb
    vwire m3 $pb_x [expr {$channel_y + 0.2}] [expr {$pb_y - 0.2}] 0.34 pb
    via2 $pb_x $pb_y pb
    hwire m2 [expr {$pb_x - 0.2}] [expr {$x0 + 2.4}] $pb_y 0.28 pb
    riser pb [expr {$x0 + 2.2}] $amp_y $pb_y

    # vctrl up from the replica's line to the follower gates
    vwire m3 [expr {$x0 + 9.3}] [expr {$channel_y + 0.46 * 5 - 0.2}] $ref_y 0.34 vctrl

    # ---------------------------------------------------- replica inputs
    # The replica's injection switch takes vbs, as the ring cells' do
    # through their bias chains; its inputs are tied high and low.
    vwire m3 [expr {$x0 + 5.3}] $ring_top $ref_y 0.34 vbs
    set strap_y [expr {$ring_top + 0.6}]
    hwire m2 [expr {$vdd_x - 0.2}] [expr {$x0 + 6.3}] $strap_y 0.28 vdd
    hwire m2 [expr {$vss_x - 0.2}] [expr {$x0 + 7.18}] [expr {$strap_y + 0.46}] 0.28 vss
    riser vdd [expr {$x0 + 6.1}] $ring_top $strap_y
    riser vss [expr {$x0 + 6.98}] $ring_top [expr {$strap_y + 0.46}]
    via2 $vdd_x $strap_y vdd
    via2 $vss_x [expr {$strap_y + 0.46}] vss

    # ---------------------------------------------------- supplies
    vwire m3 $vss_x 0.3 [expr {$bias_y + 8.0}] 0.34 vss
    vwire m3 $vdd_x [expr {[lindex $track(psc_gen,vdd) 0] - 1.0}] [expr {$switch_y + $height(psc_sw) - 0.2 + 0.14}] 0.34 vdd
    foreach y [lrange [lsort -real -unique $track(psc_gen,vss)] 0 2] {
        hwire m2 31.8 [expr {$vss_x + 0.2}] $y 0.28 vss
        via2 $vss_x $y vss
    }
    hwire m2 31.8 [expr {$vdd_x + 0.2}] [lindex $track(psc_gen,vdd) 0] 0.28 vdd
    via2 $vdd_x [lindex $track(psc_gen,vdd) 0] vdd
    foreach {net x y end} [list \
            vss $vss_x [expr {$ring_y + [lindex $track(psc_cell,vss) 0]}] $x0 \
            vdd $vdd_x [expr {$ring_y + [lindex $track(psc_cell,vdd) 0]}] $x0 \
            vss $vss_x [expr {$switch_y + [lindex $track(psc_sw,vss) 0]}] $column(1) \
            vss $vss_x [expr {$ref_y + [lindex $track(psc_ref,vss) 0]}] $ref_x] {
        hwire m2 [expr {$x - 0.2}] [expr {$end + 0.2}] $y 0.28 $net
        via2 $x $y $net
    }
    # ring sides of the resistor arrays
    set y [expr {$res_y + 4.5}]
    via1 [expr {$extent(psc_gen_res) - 0.185}] $y vss
    hwire m2 [expr {$extent(psc_gen_res) - 0.4}] [expr {$vss_x + 0.2}] $y 0.28 vss
    via2 $vss_x $y vss
    set y [expr {$bias_y + 7.2}]
    via1 [expr {$bias_x + 0.185}] $y vss
    hwire m2 [expr {$vss_x - 0.2}] [expr {$bias_x + 0.4}] $y 0.28 vss
    via2 $vss_x $y vss
    # follower drain and switch wells
    set top_strap [expr {$switch_y + $height(psc_sw) - 0.2}]
    hwire m2 [expr {$vdd_x - 0.2}] [expr {$column(1) + 0.7}] $top_strap 0.28 vdd
    via2 $vdd_x $top_strap vdd
    riser vdd [expr {$ref_x + 9.36}] [expr {$ref_y + $height(psc_ref)}] $top_strap
    riser vdd [expr {$column(1) + 0.5}] [expr {$switch_y + [lindex $track(psc_sw,vdd) 0]}] $top_strap
    via2 [expr {$column(1) + 0.5}] [expr {$switch_y + [lindex $track(psc_sw,vdd) 0]}] vdd

    # ---------------------------------------------------- decoupling capacitors
    set right [expr {$column(4) + $cell}]
    # C1 on vctrl
    set vctrl_y [expr {$ring_y + [lindex $track(psc_cell,vctrl) 0]}]
    # The via stack stays 1.2 from the bottom plate (capm.2b) and so lands
    # on the bus inside x7.
    via2 [expr {$right - 0.5}] $vctrl_y vctrl
    via3 [expr {$right - 0.5}] $vctrl_y vctrl
    hwire m4 [expr {$right - 0.75}] [expr {$x0 + 60.5}] $vctrl_y 0.5 vctrl
    set vss_ring_y [expr {$ring_y + [lindex $track(psc_cell,vss) 0]}]
    hwire m2 [expr {$right - 0.2}] [expr {$x0 + 60.2}] $vss_ring_y 0.28 vss
    riser vss [expr {$x0 + 60.0}] [expr {$c1_y - 0.1}] $vss_ring_y
    # C6 on vbn
    set vbn_y [expr {$conv_y + [lindex $track(psc_conv,vbn) 0]}]
    hwire m2 [expr {$right - 0.2}] [expr {$x0 + 58.5}] $vbn_y 0.28 vbn
    via2 [expr {$x0 + 58.3}] $vbn_y vbn
    via3 [expr {$x0 + 58.3}] $vbn_y vbn
    hwire m4 [expr {$x0 + 58.05}] [expr {$x0 + 64.175}] $vbn_y 0.5 vbn
    vwire m4 [expr {$x0 + 63.925}] $vbn_y [expr {$c6_y + 9.0}] 0.5 vbn
    set vss_conv_y [expr {$conv_y + [lindex $track(psc_conv,vss) 0]}]
    hwire m2 [expr {$right - 0.2}] [expr {$x0 + 58.5}] $vss_conv_y 0.28 vss
    via2 [expr {$x0 + 58.3}] $vss_conv_y vss
    hwire m3 [expr {$x0 + 58.13}] [expr {$x0 + 59.0}] $vss_conv_y 0.34 vss

    # ---------------------------------------------------- ports
    set index 1
    foreach {name layer x y} [list \
            inj_p m4 [expr {$column(2) + 5.3}] $inj_p_y \
            inj_n m4 [expr {$column(3) + 5.3}] $inj_n_y \
            inj_en m3 [expr {$column(1) + 1.6}] [expr {$switch_y + $height(psc_sw) - 0.25}] \
            trim\[2\] m3 20.86 0.25 \
            trim\[1\] m3 19.53 0.25 \
            trim\[0\] m3 18.3 0.25 \
            iref m3 [expr {$ref_x + 0.7}] [expr {$ref_y + $height(psc_ref) - 0.25}] \
            clk600 m3 [expr {$column(4) + 7.0}] [expr {$conv_y - $height(psc_out) + 0.25}] \
            vdd m3 $vdd_x [expr {[lindex $track(psc_gen,vdd) 0] - 0.5}] \
            vss m3 $vss_x 1.0] {
        label_port $name $index $layer [expr {$x - 0.17}] [expr {$y - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.25}]
        incr index
    }

    save prescaler
    gds write prescaler.gds
}

prescaler_layout
