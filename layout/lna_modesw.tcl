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

# shunt straps, drain half toward dir
proc shunt {nx cy half dir right} {
    lassign [band [expr {$cy - $dir * 0.1}] [expr {$cy - $dir * $half}]] s1 s2
    lassign [band [expr {$cy + $dir * 0.1}] [expr {$cy + $dir * $half}]] d1 d2
    rect metal2 [expr {$nx - 0.64}] $s1 [expr {$nx + 0.64}] $s2
    foreach x [list [expr {$nx - 0.48}] [expr {$nx + 0.48}]] {
        rect via1 [expr {$x - 0.13}] [expr {$s1 + 0.1}] [expr {$x + 0.13}] [expr {$s2 - 0.1}]
    }
    rect metal2 [expr {$nx - 0.16}] $d1 $right $d2
    rect via1 [expr {$nx - 0.13}] [expr {$d1 + 0.1}] [expr {$nx + 0.13}] [expr {$d2 - 0.1}]
    return [list $d1 $d2]
}

load lna_modesw -quiet
units microns

# placement
set px 4.75
set py 6.28
set nx 10.6
set oy 3.995
set gy 10.065
set exity 5.0
set right 12.4
set top 12.56

# The offsets below follow the generator's finger pitch (0.48 um) and pad
# positions, so a new kit release must be rechecked with DRC and LVS.
device sky130_fd_pr__pfet_01v8 MSW $px $py w 10 l 0.15 nf 12
device sky130_fd_pr__nfet_01v8 MO $nx $oy w 6 l 0.15 nf 2
device sky130_fd_pr__nfet_01v8 MG $nx $gy w 3 l 0.15 nf 2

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
# The exit runs on met3 because it crosses the source strap of MO and the vss line.
rect metal2 [expr {$px + 3.35}] [expr {$py - 5.0}] [expr {$px + 5.0}] [expr {$py + 5.0}]
rect metal3 [expr {$px + 3.35}] [expr {$py - 5.0}] [expr {$px + 5.35}] [expr {$py + 5.0}]
rect metal3 [expr {$px + 3.35}] $exity $right [expr {$exity + 2.0}]
rect via2 [expr {$px + 3.45}] [expr {$py - 4.9}] [expr {$px + 4.9}] [expr {$py + 4.9}]

# off line and gate bars
# Gate contacts alternate top and bottom at L = 0.15, so every device is strapped at both ends.
set offx [expr {$px + 4.06}]
rect metal1 $offx 0 [expr {$offx + 0.3}] [expr {$gy + 1.89}]
rect metal1 [expr {$px - 2.305}] [expr {$py + 5.205}] [expr {$offx + 0.3}] [expr {$py + 5.435}]
rect metal1 [expr {$px - 2.785}] [expr {$py - 5.435}] [expr {$offx + 0.3}] [expr {$py - 5.205}]
foreach {cy half} [list $oy 3.0 $gy 1.5] {
    rect metal1 $offx [expr {$cy + $half + 0.16}] [expr {$nx + 0.385}] [expr {$cy + $half + 0.39}]
    rect metal1 $offx [expr {$cy - $half - 0.39}] [expr {$nx - 0.095}] [expr {$cy - $half - 0.16}]
}

# shunt sources and vss line
rect metal1 [expr {$nx + 0.935}] 0 $right $top
rect mcon [expr {$nx + 0.965}] [expr {$oy - 3.7}] [expr {$nx + 1.135}] [expr {$gy + 2.2}]
foreach {cy half} [list $oy 3.0 $gy 1.5] {
    rect metal1 [expr {$nx + 0.365}] [expr {$cy - $half}] [expr {$nx + 0.935}] [expr {$cy + $half}]
    rect metal1 [expr {$nx - 1.165}] [expr {$cy - $half}] [expr {$nx - 0.365}] [expr {$cy + $half}]
    rect mcon [expr {$nx - 1.135}] [expr {$cy - $half + 0.06}] [expr {$nx - 0.965}] [expr {$cy + $half - 0.06}]
}

lassign [shunt $nx $oy 3.0 -1 $right] out1 out2
lassign [shunt $nx $gy 1.5 1 $right] gate1 gate2

# ports
pin off metal1 $offx 0 [expr {$offx + 0.3}] 0.3
pin vdrain metal3 [expr {$right - 0.5}] $exity $right [expr {$exity + 2.0}]
pin gate metal2 [expr {$right - 0.5}] $gate1 $right $gate2
pin out metal2 [expr {$right - 0.5}] $out1 $right $out2
pin vdd metal2 0 0 0.5 $top
pin vss metal1 [expr {$right - 0.5}] 0 $right $top

select clear
gds write lna_modesw.gds
quit -noprompt
