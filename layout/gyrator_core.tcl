# Gyrator core layout

# Netlists that hold the core's devices, nets and sizes
set netlists {circuits/gyrator_core.spice circuits/mrc.spice circuits/cdba.spice circuits/wbuf.spice}
set transistors {sg13_hv_nmos n sg13_hv_pmos p}

# Fingers drawn per transistor, by subcircuit. A count may use the subcircuit's parameters.
set fingers {
    mrc {XM1 2 XM2 2 XM3 2 XM4 2}
    cdba {
        XNGP 2 XPGP 4 XE1p 2 XE2p 2 XETp 1 XEM1p 1 XEM2p 1 XEFp 1 XEDp 1 XEDIp 1
        XPMP1 2 XPCP1 8 XNMP1 4 XNCP1 4 XNMP2 4 XNCP2 4 XPMX1 2 XPCX1 8
        XPMP2 2 XPCP2 8 XNMX1 4 XNCX1 4 XPMX2 2 XPCX2 8 XNMX2 4 XNCX2 4
        XE1n 2 XE2n 2 XETn 1 XEM1n 1 XEM2n 1 XEFn 1 XEDn 1 XEDIn 1
        XNGN 2 XPGN 4 XPMN1 2 XPCN1 8 XNMN1 4 XNCN1 4 XPMN2 2 XPCN2 8 XNMN2 4 XNCN2 4
    }
    wbuf {
        XA1 2 XA2 2 XAT 1 XAL1 1 XAL2 1 XPS 2 XPI 1 XRP1 1 XRP2 1 XRPI 1 XRNI 1 XRN2 1 XRN1 1
        XFP 1 XFN 1 XFI 1 XFS 1 XMP ratio XMN ratio XIP 1 XIN 1 XOP 1 XON 1
    }
}

# Rows from the bottom. Each group shares a tie strip, and in a PMOS row a well. A group is its
# bulk net, then items. An item is a device, {pair A B} interdigitated ABBA, or {quad MRC ROW}.
# A group with bulk "-" gets no tie strip and holds the capacitors.
set rows {
    {n {vss {quad XM1 0} {quad XM3 0} {pair XC1.XEM1p XC1.XEM2p} XC1.XEDp {pair XC1.XEM1n XC1.XEM2n}
            XC1.XEDn XC1.Xbuf.XFN XC1.Xbuf.XIN XC1.Xbuf.XON}}
    {n {vss {quad XM1 1} {quad XM3 1} {pair XC1.Xbuf.XA1 XC1.Xbuf.XA2} XC1.Xbuf.XAT XC1.Xbuf.XRPI
            XC1.Xbuf.XRN2 XC1.Xbuf.XRN1 XC1.Xbuf.XFS}}
    {n {vss {pair XC1.XNMP1 XC1.XNMP2} {pair XC1.XNCP1 XC1.XNCP2} {pair XC1.XNMX1 XC1.XNMX2}
            {pair XC1.XNCX1 XC1.XNCX2} {pair XC1.XNMN1 XC1.XNMN2} {pair XC1.XNCN1 XC1.XNCN2}
            XC1.XNGP XC1.XNGN XC1.Xbuf.XMN}}
    {p {vdd XC1.XETp XC1.XEDIp XC1.XETn XC1.XEDIn {pair XC1.Xbuf.XAL1 XC1.Xbuf.XAL2}
            XC1.Xbuf.XPI XC1.Xbuf.XRP1 XC1.Xbuf.XRP2 XC1.Xbuf.XRNI XC1.Xbuf.XFP XC1.Xbuf.XFI
            XC1.Xbuf.XMP XC1.Xbuf.XIP XC1.Xbuf.XOP}
       {XC1.Xbuf.u XC1.Xbuf.XPS} {XC1.sfp XC1.XEFp} {XC1.sfn XC1.XEFn}}
    {p {p XC1.XPGP} {XC1.tep {pair XC1.XE1p XC1.XE2p}}
       {vdd {pair XC1.XPMP1 XC1.XPMP2} {pair XC1.XPMX1 XC1.XPMX2} {pair XC1.XPMN1 XC1.XPMN2}}
       {XC1.ten {pair XC1.XE1n XC1.XE2n}} {n XC1.XPGN} {- XC1.Xbuf.XCP XC1.Xbuf.XCN}}
    {p {vdd {pair XC1.XPCP1 XC1.XPCP2} {pair XC1.XPCX1 XC1.XPCX2} {pair XC1.XPCN1 XC1.XPCN2}}}
}

# Order the MRC units in two rows, ABBA over BAAB by gate, between dummies
set quad_order {{XM1 XM3 XM2 XM4} {XM2 XM4 XM1 XM3}}

# Spacings (um). The kit's generator puts contact columns L + 0.38 apart, the gate contacts
# W/2 + 0.125 below a MOS cell's origin, and the active area's centre 0.095 above it.
set column_extra 0.38
set gate_offset 0.125
set active_offset 0.095
set lead 1.2
set group_lead 2.0
set well_margin 0.8
set well_gap 2.6
set track_pitch 0.5
set spine_pitch 0.6
set output build/gds/gyrator_core.gds

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {level x y {half 0.1}} {
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sg13g2::via${level}_draw
}

proc fail {message} {
    puts stderr "gyrator_core.tcl: $message"
    exit 1
}

# Read each subcircuit's ports, parameters, and devices as {nets model parameters}
proc split_words {words} {
    set names {}
    set parameters {}
    foreach word $words {
        if {[regexp {^(\w+)=(.*)$} $word - key text]} {
            lappend parameters [string tolower $key] $text
        } else {
            lappend names $word
        }
    }
    return [list $names $parameters]
}

set subcircuits [dict create]
foreach path $netlists {
    set file [open $path]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    set cell ""
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        lassign [split_words [regexp -all -inline {\w+=\{[^\}]*\}|\S+} $line]] names parameters
        switch -regexp -- [string tolower [lindex $names 0]] {
            {^\.subckt$} {
                set cell [lindex $names 1]
                dict set subcircuits $cell [dict create ports [lrange $names 2 end] parameters $parameters devices {}]
            }
            {^\.ends$} {
                set cell ""
            }
            {^x} {
                if {$cell eq ""} {
                    fail "$path: [lindex $names 0] stands outside a subcircuit"
                }
                dict set subcircuits $cell devices [lindex $names 0] \
                    [list [lrange $names 1 end-1] [lindex $names end] $parameters]
            }
            {^[a-z]} {
                if {$cell ne ""} {
                    fail "$path: cannot draw $line"
                }
            }
        }
    }
}

# Check the fingers table against the netlists
dict for {cell counts} $fingers {
    foreach name [dict keys $counts] {
        if {![dict exists $subcircuits $cell devices $name] ||
                ![dict exists $transistors [lindex [dict get $subcircuits $cell devices $name] 1]]} {
            fail "fingers entry $cell $name names no transistor in the netlists"
        }
    }
}

# Evaluate a SPICE number or {expression} in SI units
proc value {text parameters} {
    set text [string tolower [string trim $text "{}"]]
    foreach {suffix exponent} {meg e6 f e-15 p e-12 n e-9 u e-6 m e-3 k e3} {
        regsub -all "(\\d\\.?)$suffix\\M" $text \\1$exponent text
    }
    regsub -all {\m[a-z_]\w*\M(?!\s*\()} $text {[dict get $parameters \0]} text
    if {[catch {expr $text} result]} {
        fail "cannot evaluate $text: $result"
    }
    return $result
}

# Give sizes in um as short text, since the kit's generator names its cells by that text
proc microns {text parameters} {
    return [format %.6g [expr {[value $text $parameters] * 1e6}]]
}

# Flatten the subcircuits onto the core's nets
proc net_of {path local name} {
    if {[dict exists $local $name]} {
        return [dict get $local $name]
    }
    return $path$name
}

set device [dict create]
proc flatten {cell path nets parameters} {
    global subcircuits device transistors fingers
    set body [dict get $subcircuits $cell]
    if {[llength $nets] != [llength [dict get $body ports]]} {
        fail "$path: [llength $nets] nets for the [llength [dict get $body ports]] ports of $cell"
    }
    set scope {}
    dict for {key text} [dict get $body parameters] {
        dict set scope $key [value $text {}]
    }
    set scope [dict merge $scope $parameters]
    set local {}
    foreach port [dict get $body ports] net $nets {
        dict set local $port $net
    }
    dict for {name entry} [dict get $body devices] {
        lassign $entry pins model values
        set pins [lmap net $pins {net_of $path $local $net}]
        if {[dict exists $subcircuits $model]} {
            set child {}
            dict for {key text} $values {
                dict set child $key [value $text $scope]
            }
            flatten $model $path$name. $pins $child
        } elseif {$model eq "cap_cmim"} {
            dict set device $path$name [dict create kind c nets $pins \
                width [microns [dict get $values w] $scope] length [microns [dict get $values l] $scope]]
        } elseif {[dict exists $transistors $model]} {
            if {![dict exists $fingers $cell $name]} {
                fail "$cell $name has no fingers entry"
            }
            set count [value [dict get $fingers $cell $name] $scope]
            set finger [expr {double([microns [dict get $values w] $scope]) / $count}]
            if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
                fail "$path$name: finger width $finger um is off the 10 nm grid, choose other fingers"
            }
            dict set device $path$name [dict create kind [dict get $transistors $model] fingers $count \
                length [microns [dict get $values l] $scope] finger [grid $finger] \
                bulk [lindex $pins 3] nets [lrange $pins 0 2]]
        } else {
            fail "$path$name: unknown model $model"
        }
    }
}
set ports [dict get $subcircuits gyrator_core ports]
flatten gyrator_core "" $ports {}

# Add dummies like the quad's units, shorted to VSS
foreach mrc {XM1 XM3} {
    dict set device $mrc.dummy [dict merge [dict get $device $mrc.XM1] {nets {vss vss vss} fingers 1}]
}

# Expand an item into segments of {device fingers}
proc segments {item} {
    global device quad_order
    switch [lindex $item 0] {
        pair {
            lassign $item - first second
            set count [dict get $device $first fingers]
            if {$count != [dict get $device $second fingers]} {
                fail "pair $first $second: finger counts differ"
            }
            set runs {}
            for {set index 0} {$index < 2 * $count} {incr index} {
                set name [expr {$index % 4 == 0 || $index % 4 == 3 ? $first : $second}]
                if {[llength $runs] && [lindex $runs end 0] eq $name} {
                    lset runs end 1 [expr {[lindex $runs end 1] + 1}]
                } else {
                    lappend runs [list $name 1]
                }
            }
            return $runs
        }
        quad {
            lassign $item - mrc row
            set runs [list [list $mrc.dummy 1]]
            foreach unit [lindex $quad_order $row] {
                lappend runs [list $mrc.$unit 1]
            }
            return [lappend runs [list $mrc.dummy 1]]
        }
        default {
            if {![dict exists $device $item]} {
                fail "row item $item is not in the netlist"
            }
            if {[dict get $device $item kind] in {n p}} {
                return [list [list $item [dict get $device $item fingers]]]
            }
            return [list [list $item 0]]
        }
    }
}

# Check that the rows hold every finger of every device once, each PMOS in a well of its
# bulk net and each NMOS on the substrate
set placed [dict create]
foreach row $rows {
    set kind [lindex $row 0]
    foreach group [lrange $row 1 end] {
        set bulk [lindex $group 0]
        foreach item [lrange $group 1 end] {
            foreach run [segments $item] {
                lassign $run name fingers
                set dev [dict get $device $name]
                if {[dict get $dev kind] eq "p" && ($kind ne "p" || [dict get $dev bulk] ne $bulk)} {
                    fail "$name needs a well tied to [dict get $dev bulk]"
                }
                if {[dict get $dev kind] eq "n" && ($kind eq "p" || [dict get $dev bulk] ne "vss")} {
                    fail "$name needs the substrate, on vss"
                }
                dict incr placed $name [expr {$fingers ? $fingers : 1}]
            }
        }
    }
}
dict for {name dev} $device {
    set wanted [expr {[dict get $dev kind] in {n p} ? [dict get $dev fingers] : 1}]
    if {[string match *.dummy $name]} {
        set wanted [expr {[dict get $placed $name] > 0 ? [dict get $placed $name] : 1}]
    }
    if {![dict exists $placed $name] || [dict get $placed $name] != $wanted} {
        fail "$name is placed with [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}] of $wanted fingers"
    }
}

# Generate the cells
set cells [dict create]
proc cell_of {name fingers} {
    global cells device
    set dev [dict get $device $name]
    switch [dict get $dev kind] {
        n - p {
            set key [list mos [dict get $dev kind] [dict get $dev finger] [dict get $dev length] $fingers]
            set type [expr {[dict get $dev kind] eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            set make [list sg13g2::$type w [dict get $dev finger] l [dict get $dev length] nf $fingers \
                m 1 guard 0 topc 0 botc 1 viagate 0 conn_gates 1 doports 0]
        }
        c {
            set key [list cap [dict get $dev width] [dict get $dev length]]
            set make [list sg13g2::cap_cmim w [dict get $dev width] l [dict get $dev length] doports 0]
        }
    }
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell {*}$make]
    }
    return [dict get $cells $key]
}
foreach row $rows {
    foreach group [lrange $row 1 end] {
        foreach item [lrange $group 1 end] {
            foreach run [segments $item] {
                cell_of {*}$run
            }
        }
    }
}

# Work in internal units, which the kit's via procedures expect
drc off
units internal
cellname create gyrator_core
load gyrator_core

# Measure a segment's height above the gate contact row
proc height {run} {
    global device gate_offset active_offset
    lassign $run name fingers
    set dev [dict get $device $name]
    switch [dict get $dev kind] {
        n - p {return [expr {$gate_offset + $active_offset + [dict get $dev finger]}]}
        c {return [expr {[dict get $dev length] + 2.2}]}
    }
}

# Place the rows, their ties and the stubs up into each row's channel
set base 0.0
set extent 0.0
set channels {}
set blocked {}
foreach row $rows {
    set kind [lindex $row 0]
    set groups [lrange $row 1 end]
    set gate_y [expr {$base + 0.6}]
    set stubs {}
    set nets {}
    set covered {}

    set tallest 0
    foreach group $groups {
        foreach item [lrange $group 1 end] {
            foreach run [segments $item] {
                set tallest [expr {max($tallest, [height $run])}]
            }
        }
    }
    set tie_y [expr {$gate_y + $tallest + 0.7}]

    set cursor 0.0
    foreach group $groups {
        set bulk [lindex $group 0]
        set start $cursor
        set cursor [expr {$cursor + $group_lead - $lead}]
        foreach item [lrange $group 1 end] {
            foreach run [segments $item] {
                lassign $run name fingers
                set dev [dict get $device $name]

                # Place a capacitor with legs on Metal4 up into the channel
                if {[dict get $dev kind] eq "c"} {
                    lassign [dict get $dev nets] top bottom
                    set half_x [expr {[dict get $dev width] / 2.0 + 0.6}]
                    set half_y [expr {[dict get $dev length] / 2.0 + 0.6}]
                    set cx [expr {$cursor + $lead + $half_x}]
                    set cy [expr {$gate_y + $half_y}]
                    getcell [cell_of $name 0] child 0 0 parent [grid $cx]um [grid $cy]um

                    # Take the bottom plate out through a tab above it
                    set bx [expr {$cx - 1.0}]
                    set by [expr {$cy + $half_y + 0.6}]
                    rect m5 [expr {$bx - 0.4}] [expr {$by - 0.7}] [expr {$bx + 0.4}] [expr {$by + 0.4}]
                    via 4 $bx $by
                    lappend stubs [list m4 $bx $by $bottom]

                    # Take the top plate out to the right and down to Metal4
                    set tx [expr {$cx + $half_x + 1.6}]
                    rect m6 [expr {$tx - 3.2}] [expr {$cy - 1.0}] [expr {$tx + 0.8}] [expr {$cy + 1.0}]
                    via 5 $tx $cy 0.31
                    rect m5 [expr {$tx - 0.6}] [expr {$cy - 0.6}] [expr {$tx + 0.6}] [expr {$cy + 1.4}]
                    via 4 $tx [expr {$cy + 1.0}]
                    lappend stubs [list m4 $tx [expr {$cy + 1.0}] $top]
                    lappend nets $top $bottom
                    lappend covered [list [expr {$cx - $half_x - 0.5}] [expr {$cy - $half_y - 0.5}] [expr {$tx + 1.3}]]
                    set cursor [expr {$tx + 0.8 + 1.64 - $lead}]
                    continue
                }

                set finger [dict get $dev finger]
                lassign [dict get $dev nets] drain gate source
                set pitch [expr {[dict get $dev length] + $column_extra}]
                set first [expr {$cursor + $lead}]
                set cy [expr {$gate_y + $gate_offset + $finger / 2.0}]
                set cx [expr {$first + $fingers * $pitch / 2.0}]
                getcell [cell_of $name $fingers] child 0 0 parent [grid $cx]um [grid $cy]um

                # Run the source and drain columns up
                for {set column 0} {$column <= $fingers} {incr column} {
                    set x [expr {$first + $column * $pitch}]
                    lappend stubs [list m2 $x $cy [expr {$column % 2 ? $source : $drain}]]
                }

                # Bring the gate strip out to the left
                set gx [expr {$first - 0.6}]
                set reach [expr {$fingers > 1 ? $first : $first + $pitch / 2.0}]
                rect m1 [expr {$gx - 0.1}] [expr {$gate_y - 0.08}] $reach [expr {$gate_y + 0.08}]
                via 1 $gx $gate_y
                lappend stubs [list m2 $gx $gate_y $gate]
                lappend nets $drain $gate $source
                set cursor [expr {$first + $fingers * $pitch + 0.3}]
            }
        }
        if {$bulk eq "-"} {
            continue
        }

        # Draw the tie strip, and in a PMOS row the group's well
        set end [expr {$cursor + 0.3 + $well_margin}]
        set contact [expr {$kind eq "p" ? "hvnsc" : "hvpsc"}]
        set diffusion [expr {$kind eq "p" ? "hvnsd" : "hvpsd"}]
        set left [expr {$start + $well_margin}]
        set right [expr {$end - $well_margin}]
        rect $diffusion $left $tie_y $right [expr {$tie_y + 0.3}]
        rect $contact [expr {$left + 0.07}] [expr {$tie_y + 0.07}] [expr {$right - 0.07}] [expr {$tie_y + 0.23}]
        rect m1 [expr {$left + 0.02}] [expr {$tie_y + 0.07}] [expr {$right - 0.02}] [expr {$tie_y + 0.23}]
        via 1 [expr {$start + 0.9}] [expr {$tie_y + 0.15}]
        lappend stubs [list m2 [expr {$start + 0.9}] [expr {$tie_y + 0.15}] $bulk]
        lappend nets $bulk
        if {$kind eq "p"} {
            rect nwell $start [expr {$gate_y - 0.55}] $end [expr {$tie_y + 0.3 + $well_margin}]
            set cursor [expr {$end + $well_gap}]
        } else {
            set cursor $end
        }
    }
    puts "row $kind: [format %.1f $cursor] um long, [llength [lsort -unique $nets]] tracks, devices from [format %.1f $gate_y]"

    # Give each net of the row a track in the channel above the ties
    set nets [lsort -unique $nets]
    set first_track [expr {$tie_y + 0.3 + $well_margin + 0.6}]
    set track [dict create]
    set index 0
    foreach net $nets {
        dict set track $net [expr {$first_track + $index * $track_pitch}]
        incr index
    }
    foreach stub $stubs {
        lassign $stub layer x y net
        set ty [dict get $track $net]
        if {$layer eq "m2"} {
            rect m2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
            via 2 $x $ty
        } else {
            rect m4 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
            via 3 $x $ty
        }
    }
    lappend channels [list $track $stubs]
    set base [expr {$first_track + [llength $nets] * $track_pitch + 0.6}]
    foreach area $covered {
        lassign $area x1 y1 x2
        lappend blocked [list $x1 $y1 $x2 $base]
    }
    set extent [expr {max($extent, $cursor)}]
}

# Join a net's tracks across the channels with a spine on Metal4, and give every port one.
# Each spine runs in the free column nearest the middle of its net's stubs, longest first.
proc free {x low high} {
    global blocked
    foreach area $blocked {
        lassign $area x1 y1 x2 y2
        if {$x + 0.45 > $x1 && $x - 0.45 < $x2 && $high > $y1 && $low < $y2} {
            return 0
        }
    }
    return 1
}

set tracks_of [dict create]
set stubs_of [dict create]
foreach channel $channels {
    lassign $channel track stubs
    dict for {net y} $track {
        dict lappend tracks_of $net $y
    }
    foreach stub $stubs {
        dict lappend stubs_of [lindex $stub 3] [lindex $stub 1]
    }
}
set order {}
dict for {net ys} $tracks_of {
    if {[llength $ys] > 1 || $net in $ports} {
        lappend order [list $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
    }
}
set spine [dict create]
foreach entry [lsort -real -decreasing -index 1 $order] {
    set net [lindex $entry 0]
    set ys [lsort -real [dict get $tracks_of $net]]
    set low [expr {[lindex $ys 0] - 0.3}]
    set high [expr {[lindex $ys end] + 0.3}]
    set xs [lsort -real [dict get $stubs_of $net]]
    set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch)}]
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {($middle + ($step % 2 ? ($step + 1) / 2 : -$step / 2)) * $spine_pitch}]
        if {$x > 0.5 && $x < $extent && [free $x $low $high]} {
            break
        }
    }
    if {$step == 1000} {
        fail "no free column for the spine of $net"
    }
    dict set spine $net $x
    lappend blocked [list [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# Draw the tracks on Metal3 from stub to stub and to the spine
foreach channel $channels {
    lassign $channel track stubs
    dict for {net ty} $track {
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 3] eq $net} {
                lappend xs [lindex $stub 1]
            }
        }
        if {[dict exists $spine $net]} {
            lappend xs [dict get $spine $net]
            via 3 [dict get $spine $net] $ty
        }
        set low [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 0.3)}]
        set high [tcl::mathfunc::max {*}$xs]
        rect m3 [expr {$low - 0.15}] [expr {$ty - 0.13}] [expr {$high + 0.15}] [expr {$ty + 0.13}]
    }
}

# Label the ports on their spines
foreach net $ports {
    if {![dict exists $spine $net]} {
        fail "port $net has no device"
    }
    set x [dict get $spine $net]
    set y [lindex [lsort -real [dict get $tracks_of $net]] 0]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c m4
}

# Write the GDS
select top cell
units microns
puts "gyrator_core: [box values] um"
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
