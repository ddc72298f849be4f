cellname create lna_stage2
load lna_stage2
units internal
snap internal

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc stack {x1 y1 x2 y2 bottom top} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set first [lsearch $metals $bottom]
    set last [lsearch $metals $top]
    for {set n $first} {$n <= $last} {incr n} {
        rect [lindex $metals $n] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set n $first} {$n < $last} {incr n} {
        rect [lindex $cuts $n] $x1 $y1 $x2 $y2
    }
}

proc place {name x y turn device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn} {
        rotate 90
    }
    lassign [box values] left bottom
    move to [expr {[um $x] + $left}] [expr {[um $y] + $bottom}]
    select clear
}

# the 0.23 um finger strip is widened to the 0.26 um via and carried past both of its ends
proc finger {x y1 y2} {
    rect m1 $x [expr {$y1 - 0.06}] [expr {$x + 0.26}] [expr {$y2 + 0.06}]
    rect via1 $x $y1 [expr {$x + 0.26}] $y2
}

# poly and li bars across both gate ends of a generated device
proc gate_bars {x0 pitch count ends} {
    set xl [expr {$x0 - 0.165}]
    set xr [expr {$x0 + ($count - 1) * $pitch + 0.165}]
    foreach {p1 p2 y1 y2 fed} $ends {
        rect poly $xl $p1 $xr $p2
        rect li $xl $y1 $xr $y2
        for {set k 0} {$k < $count} {incr k} {
            # the generator contacts every other finger at this end
            if {$k % 2 != $fed} {
                set x [expr {$x0 + $k * $pitch}]
                # below L 0.26 um the generator contacts alternate ends, and a finger
                # fed from one end has four times the gate resistance
                rect pc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
                rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            }
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# devices
place XMN 36 68.5 0 sky130_fd_pr__nfet_01v8 w 4 l 0.25 nf 8
place XMP 36 81 0 sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 24
place XCN 10 44.5 0 sky130_fd_pr__cap_mim_m3_1 w 20 l 20
place XCP 0 67 0 sky130_fd_pr__cap_mim_m3_1 w 30 l 30
place XCL 70.06 34 0 sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2 ny 2
place XRF2 41 75 1 sky130_fd_pr__res_generic_po w 2 l 48
place XRB 2.5 98.5 1 sky130_fd_pr__res_high_po_0p35 w 0.35 l 20
place XRL 76 89.5 1 sky130_fd_pr__res_generic_po w 8 l 17

# supply straps
# the vss via rows stop short of the bank, because via2 must clear the MIM layer by 0.1 um
foreach layer {m1 m2} {
    rect $layer 0 101 102 104
}
rect via1 0.2 101.2 101.8 103.8
foreach layer {m1 m2 m3} {
    rect $layer 0 0 102 3
}
rect via1 0.2 0.2 101.8 2
rect via2 0.2 0.2 101.8 2

# nfet sources and ring to vss, dropped on metal 3 onto the bank
rect m2 35.3 69.5 41.12 70.9
rect m2 36.2 71.5 40.58 73.2
rect m2 36.2 71.5 39.1 81.9
rect mcon 35.915 69.6 36.085 70.8
rect m1 35.3 69.5 36.115 70.9
rect via1 35.4 69.6 35.9 70.8
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {36.44 + 0.54 * $k}]
    if {$k % 2} {
        finger $x 71.6 73.1
    } else {
        finger $x 69.6 70.8
    }
}
rect via2 35.4 69.6 39 70.8
rect m3 35.3 63 39.1 70.9

# pfet drains on the out2 strap, sources and ring to vdd
rect m2 36 81.85 102 86.2
rect m2 36 86.9 49 101
for {set k 0} {$k <= 24} {incr k} {
    set x [expr {36.44 + 0.48 * $k}]
    if {$k % 2} {
        finger $x 81.95 86.1
    } else {
        finger $x 87 91.7
    }
}
rect m1 48.545 81 49.3 101
rect mcon 48.575 81.2 48.745 92.5

# ng: cn plate, nfet gates, rf2
# both gate bars of each device are joined just outside its ring
gate_bars 36.84 0.54 8 {68.845 69.175 68.925 69.095 0 73.395 73.725 73.475 73.645 1}
rect m1 32.6 68.895 42.3 69.125
rect m1 36.6 73.445 42.3 73.675
rect m1 41.75 68.895 42.3 77.3
rect m1 41.6 75.8 43.69 77.3
stack 32.75 68.95 33.85 69.75 m1 m3
rect m3 32.6 62 34 69.9
rect m3 31 62 34 64.9

# pg: cp plate, pfet gates, rb
# the pfet pads stop 0.025 um short of the fingers that are not contacted there, so
# its bars reach 0.1 um from the diffusion
gate_bars 36.81 0.48 24 {81.345 81.73 81.425 81.595 0 91.93 92.315 92.065 92.235 1}
rect m1 32.6 81.395 48.1 81.625
rect m1 32.6 92.035 48.1 92.265
rect m1 32.6 81.395 33.6 92.265
stack 32.75 85.2 33.45 87.8 m1 m3
rect m3 31 85 33.6 88
rect m1 25.09 98.95 27.195 99.55
stack 25.25 99 27.05 99.45 m1 m3
rect m3 25.2 97 27.1 99.5
rect m1 0 98.95 5.2 99.55

# rb ring to the nfet sources, down the channel beside the pfet
rect mcon 27.705 98.6 27.875 99.9
rect m1 27.675 98.5 28.6 100
rect via1 28 98.6 28.5 99.9
rect m2 27.9 98.5 35 100
rect m2 34.4 69.5 35 100
rect m2 34.4 69.5 35.3 70.9

# out1 on both top plates
rect m4 0 78 0.6 86
rect m4 11 64.4 29 67.5

# fb
rect m1 91.74 75.8 102 77.3

# rl and the bank
# the generator joins the bank by column only
# a metal 4 bar ties the top plates, and metal 3 fills the gaps between the bottom plates
rect m2 76.6 86 78.7 92.1
rect via1 76.8 90.3 78.5 92
stack 96 90.3 97.6 97.8 m1 m4
rect m4 95.94 65.4 97.66 97.86
rect m4 37.4 65.4 100.06 67.4
rect m4 37.4 64.9 67 65.4
rect m4 70.46 64.9 100.06 65.4
rect m3 37 2.4 101.92 64.4

# rl ring to vss, rf2 ring onto the nfet ring
rect mcon 98.345 90 98.515 98
rect m1 98.315 89.9 99.9 98.1
stack 99.1 90 99.7 97.9 m1 m3
rect m3 98.9 64 100.6 97.96
rect li 41.375 74 41.62 75.085

# ports and probed nets
pin out1 m4 0 80 0.6 84
pin out2 m2 100 82 102 86
pin fb m1 100 75.8 102 77.3
pin vbp2 m1 0 98.95 2 99.55
pin vdd m2 0 101 102 104
pin vss m3 0 0 102 3
pin ng m1 41.75 70 42.3 72
pin pg m1 32.6 89 33.6 91
pin nl m4 95.94 70 97.66 80

gds write lna_stage2.gds
quit -noprompt
