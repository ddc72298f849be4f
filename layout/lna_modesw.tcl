proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc device {type name cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$cx - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$cy - ($y2 - $y1) / 2.0}]]
}

proc band {a b} {
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# shunt straps, drains on the half toward dir
proc shunt {nx cy half fingers dir right} {
    lassign [band [expr {$cy - $dir * 0.1}] [expr {$cy - $dir * $half}]] s1 s2
    lassign [band [expr {$cy + $dir * 0.1}] [expr {$cy + $dir * $half}]] d1 d2
    set edge [expr {0.48 * $fingers / 2.0}]
    rect metal2 [expr {$nx - $edge - 0.16}] $s1 [expr {$nx + $edge + 0.16}] $s2
    rect metal2 [expr {$nx - $edge + 0.32}] $d1 $right $d2
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$nx - $edge + 0.48 * $k}]
        if {$k % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$s1 + 0.1}] [expr {$x + 0.13}] [expr {$s2 - 0.1}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$d1 + 0.1}] [expr {$x + 0.13}] [expr {$d2 - 0.1}]
        }
    }
    return [list $d1 $d2]
}

load lna_modesw -quiet
units microns

# placement
set px 4.75
set py 6.28
set nx 11.08
set oy 3.995
set fingers 4
set half 3.0
set edge [expr {0.48 * $fingers / 2.0}]
set ring [expr {$edge + 0.655}]
# MD is placed with the right side of its ring on that of MO, under the vss line
set mx [expr {$nx + $ring - 0.875}]
set my 9.815
set exity 5.0
set right [expr {$nx + $ring + 0.665}]
set top 12.56

# The offsets below follow the generator's finger pitch (0.48 um) and pad
# positions, so a new kit release must be rechecked with DRC and LVS.
device sky130_fd_pr__pfet_01v8 MSW $px $py w 10 l 0.15 nf 12
device sky130_fd_pr__nfet_01v8 MD $mx $my w 1 l 0.15 nf 1
device sky130_fd_pr__nfet_01v8 MO $nx $oy w [expr {2 * $half}] l 0.15 nf $fingers

# vdd plate and spine
rect metal1 0 0 [expr {$px - 3.2}] $top
rect metal1 0 [expr {$py - 5.0}] [expr {$px - 2.765}] [expr {$py + 5.0}]
rect mcon [expr {$px - 3.535}] [expr {$py - 5.7}] [expr {$px - 3.365}] [expr {$py + 5.7}]
rect metal2 0 0 [expr {$px - 2.75}] $top
rect via1 0.1 0.1 [expr {$px - 3.3}] [expr {$top - 0.1}]
rect via1 [expr {$px - 3.01}] [expr {$py - 4.9}] [expr {$px - 2.75}] [expr {$py + 4.9}]

# interleaved vdrain and vdd straps
for {set i 0} {$i < 6} {incr i} {
    set y1 [expr {$py - 5.0 + 1.7 * $i}]
    set y2 [expr {$y1 + 1.5}]
    if {$i % 2 == 0} {
        rect metal2 [expr {$px - 2.56}] $y1 [expr {$px + 5.0}] $y2
        set first 1
    } else {
        rect metal2 [expr {$px - 3.0}] $y1 [expr {$px + 3.04}] $y2
        set first 2
    }
    for {set k $first} {$k <= 12} {incr k 2} {
        set x [expr {$px - 2.88 + 0.48 * $k}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
}

# vdrain spine and exit
# The exit runs on met3 because it crosses the shunt straps and the vss line.
rect metal2 [expr {$px + 3.35}] [expr {$py - 5.0}] [expr {$px + 5.0}] [expr {$py + 5.0}]
rect metal3 [expr {$px + 3.35}] [expr {$py - 5.0}] [expr {$px + 5.35}] [expr {$py + 5.0}]
rect metal3 [expr {$px + 3.35}] $exity $right [expr {$exity + 2.0}]
rect via2 [expr {$px + 3.45}] [expr {$py - 4.9}] [expr {$px + 4.9}] [expr {$py + 4.9}]

# off line and gate bars
# Gate contacts alternate top and bottom at L = 0.15, so every device is strapped at both ends.
set offx [expr {$px + 4.06}]
rect metal1 $offx 0 [expr {$offx + 0.3}] [expr {$py + 5.435}]
rect metal1 [expr {$px - 2.305}] [expr {$py + 5.205}] [expr {$offx + 0.3}] [expr {$py + 5.435}]
rect metal1 [expr {$px - 2.785}] [expr {$py - 5.435}] [expr {$offx + 0.3}] [expr {$py - 5.205}]
rect metal1 $offx [expr {$oy + $half + 0.16}] [expr {$nx + $edge - 0.095}] [expr {$oy + $half + 0.39}]
rect metal1 $offx [expr {$oy - $half - 0.39}] [expr {$nx + $edge - 0.095}] [expr {$oy - $half - 0.16}]
rect metal1 $offx [expr {$my + 0.66}] [expr {$mx + 0.145}] [expr {$my + 0.89}]
rect metal1 $offx [expr {$my - 0.89}] [expr {$mx + 0.145}] [expr {$my - 0.66}]

# shunt sources, guard ring and vss line
rect metal1 [expr {$nx + $ring - 0.2}] 0 $right $top
rect metal1 [expr {$nx + $edge - 0.115}] [expr {$oy - $half}] [expr {$nx + $ring - 0.2}] [expr {$oy + $half}]
rect metal1 [expr {$nx - $ring - 0.03}] [expr {$oy - $half}] [expr {$nx - $edge + 0.115}] [expr {$oy + $half}]
rect mcon [expr {$nx + $ring - 0.17}] [expr {$oy - $half - 0.7}] [expr {$nx + $ring}] [expr {$oy + $half + 0.7}]
rect mcon [expr {$nx - $ring}] [expr {$oy - $half + 0.06}] [expr {$nx - $ring + 0.17}] [expr {$oy + $half - 0.06}]

lassign [shunt $nx $oy $half $fingers -1 $right] src1 src2

# drain shunt to the vdrain spine and the vss line
rect metal2 [expr {$px + 4.9}] [expr {$my - 0.5}] [expr {$mx - 0.08}] [expr {$my + 0.5}]
rect via1 [expr {$mx - 0.37}] [expr {$my - 0.4}] [expr {$mx - 0.11}] [expr {$my + 0.4}]
rect metal1 [expr {$mx + 0.125}] [expr {$my - 0.5}] [expr {$nx + $ring - 0.2}] [expr {$my + 0.5}]
rect mcon [expr {$nx + $ring - 0.17}] [expr {$my - 1.2}] [expr {$nx + $ring}] [expr {$my + 1.2}]

# ports
pin off metal1 $offx 0 [expr {$offx + 0.3}] 0.3
pin vdrain metal3 [expr {$right - 0.5}] $exity $right [expr {$exity + 2.0}]
pin src metal2 [expr {$right - 0.5}] $src1 $right $src2
pin vdd metal2 0 0 0.5 $top
pin vss metal1 [expr {$right - 0.5}] 0 $right $top

select clear
gds write lna_modesw.gds
quit -noprompt
