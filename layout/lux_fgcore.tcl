# lux_fgcore: floating-gate pair, reset switches and the two MIM arrays

drc off
cellname rename (UNNAMED) lux_fgcore

set PX 4.48
set PY 4.79
set XR 12.0
set YC [expr {8 * $PY - 0.895}]

# DAC slots of rows 0 to 7, in column order; rows 8 to 15 are their point images
set lower {
    7657677567767567
    7657677567767567
    7567756775677567
    7674576776745767
    7674576776745767
    7674576776745767
    7372473773724737
    7676776107676767
}

# PG3 columns in row 3; row 12 holds their point images
set gain3 {3 11 19 27}

# PG0 to PG2 in the middle of the top ring row, from column 12; the dummy ring has VSS units there
set gain_first 12
set gain_row 2120212

# offset trim bits of the dummy's row 0, in column order; t stays on VSS
set trim_row 5453545254535451545354525453545t

# metal 2 trunks beyond each ring, counted out from the array
set trunks(1) {PIN PB7 PB6 PB5 PB4 PB3 PB2 PB1 PB0 PG3 PG2 PG1 PG0}
set trunks(-1) {PT5 PT4 PT3 PT2 PT1}

proc um {value} { return [format "%.3fum" $value] }

proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc R {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc E {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; erase $layer }

proc label_at {name layer x1 y1 x2 y2 {port 1}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} { port make }
}

# a unit's frame: origin at its capm's lower left, x pointing away from the axis
proc site {side row col {dy 0}} {
    set ::sx $side
    set ::ox [expr {$::XR + ($col + 1) * $::PX}]
    set ::oy [expr {$row * $::PY + $dy}]
}

proc U {layer x1 y1 x2 y2} {
    R $layer [expr {$::sx * ($::ox + $x1)}] [expr {$::oy + $y1}] [expr {$::sx * ($::ox + $x2)}] [expr {$::oy + $y2}]
}

proc UE {layer x1 y1 x2 y2} {
    E $layer [expr {$::sx * ($::ox + $x1)}] [expr {$::oy + $y1}] [expr {$::sx * ($::ox + $x2)}] [expr {$::oy + $y2}]
}

proc UL {name layer x1 y1 x2 y2} {
    set x1 [expr {$::sx * ($::ox + $x1)}]
    set x2 [expr {$::sx * ($::ox + $x2)}]
    label_at $name $layer $x1 [expr {$::oy + $y1}] $x2 [expr {$::oy + $y2}]
}

# metal 1 track centres in the gap under a row, counted down from the row's capm
proc track_y {k} { return [expr {-0.21 - 0.34 * $k}] }

proc net_of {row col} {
    if {($row + $col) % 2 == 0} {
        if {($row == 3 && $col in $::gain3) || ($row == 12 && (31 - $col) in $::gain3)} { return PG3 }
        return PIN
    }
    set slot [expr {$col / 2}]
    if {$row < 8} {
        set code [string index [lindex $::lower $row] $slot]
    } else {
        set code [string index [lindex $::lower [expr {15 - $row}]] [expr {15 - $slot}]]
        if {$code eq "0"} { set code t }
    }
    if {$code eq "t"} { return VSS }
    return PB$code
}

proc gain_site {row col} { expr {$row == 16 && $col >= $::gain_first && $col < $::gain_first + 7} }
proc ring_site {row col} { expr {($row < 0 || $row > 15 || $col < 0 || $col > 31) && ![gain_site $row $col]} }
proc exit_site {row col} { expr {$col == -1 && ($row == 7 || $row == 8)} }
proc half_site {row col} { expr {$row == -1 && $col == 0} }

# bus of a unit's bottom plate, or none for a plate on the shield
proc bus_of {side row col} {
    if {[ring_site $row $col]} { return {} }
    if {$side == 1} {
        if {[gain_site $row $col]} { return PG[string index $::gain_row [expr {$col - $::gain_first}]] }
        return [net_of $row $col]
    }
    if {$row == 0 && [string index $::trim_row $col] ne "t"} { return PT[string index $::trim_row $col] }
    return {}
}

# unit: capm with contact and metal 4, metal 3 plate with a tab below, via2 on the tab
proc unit {{w 3.0} {h 3.0}} {
    U mimcap 0 0 $w $h
    U mimcc 0.2 0.2 [expr {$w - 0.2}] [expr {$h - 0.2}]
    U m4 0.195 0.195 [expr {$w - 0.195}] [expr {$h - 0.195}]
    U m3 -0.14 -0.14 [expr {$w + 0.14}] [expr {$h + 0.14}]
    U m3 [expr {$w - 0.8}] -0.445 [expr {$w + 0.14}] -0.14
    U via2 [expr {$w - 0.3}] -0.42 [expr {$w - 0.02}] -0.14
}

# metal 2 island from the tab's via2 to a via1 on track k, in the column gap
proc island {k} {
    U m2 2.655 -0.42 3.9 -0.14
    U m2 3.58 [expr {[track_y $k] - 0.13}] 3.9 [expr {[track_y 0] + 0.13}]
    set y [track_y $k]
    U m1 3.58 [expr {$y - 0.13}] 3.9 [expr {$y + 0.13}]
    U via1 3.61 [expr {$y - 0.13}] 3.87 [expr {$y + 0.13}]
}

# ring unit: its top plate strapped on metal 4 to a via3 on its own tab
proc ring_strap {} {
    U via3 2.24 -0.44 2.56 -0.12
    U m4 2.23 -0.445 2.57 0.3
}

# track order under each row: PIN, then the bits from the MSB down, then VSS. A unit's shield hole
# reaches down to its own track only, so a bus shows through the holes of the lighter bits' units
# alone; bit j then gains about j crossings' worth at its carry, where tracks in name order gave
# every bus every hole of its row and left the MSB's carry at -0.12 unit. PG3 goes right after PIN,
# so the bits' tracks in its two rows move down by one place and see the same holes as before.
set order {PIN PG3 PB7 PB6 PB5 PB4 PB3 PB2 PB1 PB0 VSS PG2 PG1 PG0 PT5 PT4 PT3 PT2 PT1}
foreach side {1 -1} {
    for {set i 0} {$i <= 16} {incr i} {
        set nets {}
        for {set j 0} {$j <= 31} {incr j} { lappend nets [bus_of $side $i $j] }
        set tracks($side,$i) {}
        foreach net $order {
            if {$net in $nets} { lappend tracks($side,$i) $net }
        }
    }
}

foreach side {1 -1} {

    # shield over the array and its ring, with holes under the plates and at the via stacks
    set edge [expr {$side == 1 ? 4.34 : 3.14}]
    R m2 [expr {$side * ($XR - 0.14)}] [expr {-$PY - 0.7}] [expr {$side * ($XR + 33 * $PX + $edge)}] [expr {16 * $PY + 3.14}]
    for {set i -1} {$i <= 16} {incr i} {
        for {set j -1} {$j <= 32} {incr j} {
            if {[half_site $i $j]} {
                site $side $i $j [expr {3.0 - 2.075}]
                UE m2 -0.14 -0.14 3.14 2.215
                UE m2 1.595 -3.0 2.245 -0.14
                continue
            }
            site $side $i $j
            UE m2 -0.14 -0.14 3.14 3.14
            set bus [bus_of $side $i $j]
            if {$bus ne ""} {
                set k [lsearch -exact $tracks($side,$i) $bus]
                UE m2 2.515 -0.56 4.04 0.06
                UE m2 3.44 [expr {[track_y $k] - 0.27}] 4.04 0.06
            }
        }
    }

    # units, floating-gate straps and via stacks
    for {set i -1} {$i <= 16} {incr i} {
        for {set j -1} {$j <= 32} {incr j} {
            if {[exit_site $i $j]} continue
            if {[half_site $i $j]} {
                site $side $i $j [expr {3.0 - 2.075}]
                unit 2.08 2.075
                U m2 1.735 -1.925 2.105 -0.14
                UL [expr {$side == 1 ? "PH" : "PT0"}] metal2 1.735 -1.925 2.105 -1.525
                site $side $i $j
                U m4 0.4 2.805 0.9 [expr {$PY + 0.195}]
                continue
            }
            site $side $i $j
            unit
            if {[ring_site $i $j]} {
                ring_strap
                continue
            }
            # the gain units of the top ring row hang from row 15 alone, clear of the ring straps beside them
            if {$j < 31 && $i < 16} { U m4 2.805 1.25 [expr {$PX + 0.195}] 1.75 }
            if {$i < 15 || [gain_site [expr {$i + 1}] $j]} { U m4 0.4 2.805 0.9 [expr {$PY + 0.195}] }
            set bus [bus_of $side $i $j]
            if {$bus ne ""} { island [lsearch -exact $tracks($side,$i) $bus] }
        }
    }

    # floating gate out through the ring's gap, down to metal 3 in the channel
    foreach i {7 8} {
        R m4 [expr {$side * 9.75}] [expr {$i * $PY + 1.25}] [expr {$side * ($XR + $PX + 0.195)}] [expr {$i * $PY + 1.75}]
    }
    R m4 [expr {$side * 9.75}] [expr {7 * $PY + 1.25}] [expr {$side * 10.25}] [expr {8 * $PY + 1.75}]
    R via3 [expr {$side * 9.84}] [expr {$YC - 0.16}] [expr {$side * 10.16}] [expr {$YC + 0.16}]
    R m3 [expr {$side * 9.8}] [expr {$YC + $side * 0.31 - 0.165}] [expr {$side * 10.2}] [expr {$YC + 10.765}]
    R m3 [expr {$side * 9.8}] [expr {$YC - 0.2}] [expr {$side * 10.2}] [expr {$YC + 0.2}]
    R via2 [expr {$side * 9.86}] [expr {$YC + $side * 0.31 - 0.14}] [expr {$side * 10.14}] [expr {$YC + $side * 0.31 + 0.14}]
    R via2 [expr {$side * 9.86}] [expr {$YC + 10.46}] [expr {$side * 10.14}] [expr {$YC + 10.74}]
}

# bottom-plate buses: metal 1 tracks under each row, out to metal 2 trunks beyond the ring
set XT [expr {$XR + 33 * $PX + 4.84}]
set YT [expr {16 * $PY + 3.14}]
proc via1_pad {x y} {
    R m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
foreach side {1 -1} {
    for {set i 0} {$i <= 16} {incr i} {
        foreach net $tracks($side,$i) {
            set y [expr {$i * $PY + [track_y [lsearch -exact $tracks($side,$i) $net]]}]
            if {$net eq "VSS"} {
                set x [expr {$XR + 33 * $PX + 3.74}]
            } else {
                set x [expr {$XT + 0.7 * [lsearch -exact $trunks($side) $net] + 0.2}]
            }
            R m1 [expr {$side * ($XR + $PX + 3.5)}] [expr {$y - 0.07}] [expr {$side * ($x + 0.16)}] [expr {$y + 0.07}]
            via1_pad [expr {$side * $x}] $y
        }
    }
    foreach net $trunks($side) {
        set x [expr {$XT + 0.7 * [lsearch -exact $trunks($side) $net]}]
        R m2 [expr {$side * $x}] [expr {[track_y 4] - 0.3}] [expr {$side * ($x + 0.4)}] $YT
        label_at $net metal2 [expr {$side * $x}] [expr {$YT - 0.4}] [expr {$side * ($x + 0.4)}] $YT
    }
}
label_at VSS metal2 [expr {$XR + 1.0}] [expr {-$PY - 0.7}] [expr {$XR + 2.0}] [expr {-$PY - 0.3}]

# channel: rectangles relative to the arrays' centre line
proc C {layer x1 y1 x2 y2} { R $layer $x1 [expr {$::YC + $y1}] $x2 [expr {$::YC + $y2}] }
proc CL {name layer x1 y1 x2 y2 {port 1}} { label_at $name $layer $x1 [expr {$::YC + $y1}] $x2 [expr {$::YC + $y2}] $port }

proc c_via1 {x y} {
    C m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    C via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc c_via2 {x y} {
    C m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    C via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# contact column on diffusion: licon, li, mcon and a metal 1 strip from y1 to y2
proc sd_column {type x d1 d2 y1 y2} {
    C $type [expr {$x - 0.085}] [expr {$d1 + 0.1}] [expr {$x + 0.085}] [expr {$d2 - 0.1}]
    C li [expr {$x - 0.085}] [expr {$d1 + 0.02}] [expr {$x + 0.085}] [expr {$d2 - 0.02}]
    C mcon [expr {$x - 0.085}] [expr {$d1 + 0.1}] [expr {$x + 0.085}] [expr {$d2 - 0.1}]
    C m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

proc gate_contact {x y} {
    C pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    C li [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    C mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# pair: ABBA over BAAB, 4/2 fingers with shared drains and sources
set rail(A) 0.31
set rail(B) -0.31
set line(DA) 5.6
set line(DD) 6.2
set line(TAIL) 6.8
set low(DD) -5.6
set low(DA) -6.2
foreach {d1 d2 order nets tip py shift} {
    1.0 5.0 {A B B A} {DA TAIL DD TAIL DA} 5.13 0.7 -0.5
    -5.0 -1.0 {B A A B} {DD TAIL DA TAIL DD} -5.13 -0.7 0.5
} {
    C ndiff -5.15 $d1 5.15 $d2
    foreach gate $order x {-3.75 -1.25 1.25 3.75} {
        C poly [expr {$x - 1.0}] [expr {$py - 0.165 * ($py > 0 ? 1 : -1)}] [expr {$x + 1.0}] $tip
        set px [expr {$x + $shift}]
        gate_contact $px $py
        set y $rail($gate)
        C m1 [expr {$px - 0.16}] [expr {min($y - 0.13, $py - 0.145)}] [expr {$px + 0.16}] [expr {max($y + 0.13, $py + 0.145)}]
        c_via1 $px $y
    }
    foreach x {-6.45 6.45} { C poly [expr {$x - 1.0}] [expr {$d1 - 0.13}] [expr {$x + 1.0}] [expr {$d2 + 0.13}] }
    foreach net $nets x {-4.95 -2.5 0 2.5 4.95} {
        if {$net eq "TAIL"} {
            if {$d1 > 0} {
                sd_column ndc $x $d1 $d2 -4.96 [expr {$line(TAIL) + 0.16}]
                c_via1 $x $line(TAIL)
            } else {
                sd_column ndc $x $d1 $d2 -4.96 -1.04
            }
        } elseif {$d1 > 0} {
            sd_column ndc $x $d1 $d2 [expr {$d1 + 0.04}] [expr {$line($net) + 0.16}]
            c_via1 $x $line($net)
        } else {
            sd_column ndc $x $d1 $d2 [expr {$low($net) - 0.16}] [expr {$d2 - 0.04}]
            c_via1 $x $low($net)
        }
    }
}

# drain and tail lines, drains joined on metal 3 beside the pair
C m2 -5.11 5.44 6.385 5.76
C m2 -6.385 6.04 0.16 6.36
C m2 -2.66 6.64 2.66 6.96
C m2 -6.385 -5.76 5.11 -5.44
C m2 -0.16 -6.36 6.385 -6.04
C m3 6.035 -6.365 6.365 5.765
C m3 -6.365 -5.765 -6.035 6.365
c_via2 6.2 5.6
c_via2 6.2 -6.2
c_via2 -6.2 6.2
c_via2 -6.2 -5.6
CL DA metal2 -4.0 5.44 -3.0 5.76
CL DD metal2 -4.0 6.04 -3.0 6.36
CL TAIL metal2 -1.0 6.64 1.0 6.96

# gate rails to the floating gates' metal 3 at the channel's sides
C m2 -4.41 0.15 10.2 0.47
C m2 -10.2 -0.47 4.41 -0.15
CL fga metal2 8.0 0.15 9.0 0.47 0
CL fgd metal2 -9.0 -0.47 -8.0 -0.15 0

# reset switches side by side, drains on the left
foreach x0 {-3.0 1.7} gate {fgd fga} {
    C ndiff $x0 7.6 [expr {$x0 + 1.3}] 9.6
    C poly [expr {$x0 + 0.4}] 7.47 [expr {$x0 + 0.9}] 10.115
    gate_contact [expr {$x0 + 0.65}] 9.95
    C m1 [expr {$x0 + 0.49}] 9.805 [expr {$x0 + 0.81}] 10.16
    C via1 [expr {$x0 + 0.52}] 9.87 [expr {$x0 + 0.78}] 10.13
    sd_column ndc [expr {$x0 + 0.2}] 7.6 9.6 7.64 10.76
    c_via1 [expr {$x0 + 0.2}] 10.6
    sd_column ndc [expr {$x0 + 1.1}] 7.6 9.6 7.14 9.56
    c_via1 [expr {$x0 + 1.1}] 7.3
}
C m2 -2.51 9.84 2.51 10.16
C m2 -2.06 7.14 2.96 7.46
C m2 -10.2 10.44 -2.64 10.76
C m2 1.74 10.44 10.2 10.76
CL RST metal2 -0.5 9.84 0.5 10.16
CL VR metal2 -0.5 7.14 0.5 7.46

# substrate strips beside the pair, tied to both shields
foreach s {-1 1} {
    C psd [expr {$s * 7.75}] -9.9 [expr {$s * 8.25}] 10.4
    C psc [expr {$s * 7.915}] -9.8 [expr {$s * 8.085}] 10.3
    C li [expr {$s * 7.915}] -9.88 [expr {$s * 8.085}] 10.38
    C mcon [expr {$s * 7.915}] -9.8 [expr {$s * 8.085}] 10.3
    C m1 [expr {$s * 7.855}] -9.9 [expr {$s * 8.145}] 10.4
    C m1 [expr {$s * 7.855}] -9.74 [expr {$s * 12.56}] -9.42
    c_via1 [expr {$s * 12.4}] -9.58
}
C m1 -8.145 -7.16 8.145 -6.84

gds write build/gds/lux_fgcore.gds
quit -noprompt
