load lna_stage1 -silent
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# place a generated device with its centre at (x, y)
proc place {device name x y args} {
    box values 0 0 0 0
    eval magic::gencell sky130::$device $name $args
    select cell $name
    set b [box values]
    set llx [expr {round($x / 0.005 - ([lindex $b 2] - [lindex $b 0]) / 2.0)}]
    set lly [expr {round($y / 0.005 - ([lindex $b 3] - [lindex $b 1]) / 2.0)}]
    move to ${llx}i ${lly}i
    select clear
}

# turn a placed device by 90 degrees about its centre
proc turn {name x y} {
    select cell $name
    clockwise 90
    set b [box values]
    set llx [expr {round($x / 0.005 - ([lindex $b 2] - [lindex $b 0]) / 2.0)}]
    set lly [expr {round($y / 0.005 - ([lindex $b 3] - [lindex $b 1]) / 2.0)}]
    move to ${llx}i ${lly}i
    select clear
}

# via stack from metal 1 up to the given metal, one cut column per box
proc stack {x0 y0 x1 y1 upto} {
    set vias {via1 via2 via3}
    set metals {m1 m2 m3 m4}
    for {set i 0} {$i < $upto - 1} {incr i} {
        rect [lindex $metals $i] $x0 $y0 $x1 $y1
        rect [lindex $vias $i] [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    }
    rect [lindex $metals [expr {$upto - 1}]] $x0 $y0 $x1 $y1
}

proc label_on {name layer x0 y0 x1 y1 {port 0}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port > 0} {port make $port}
}

# dc-block bank, bottom plates (rf_in) on one metal-3 plane
place sky130_fd_pr__cap_mim_m3_1 XC 0 0 w 30 l 30 nx 4 ny 4
rect m3 -65.52 -62.6 65.52 62.6

# top plates (ng) joined above the bank, clear of the bottom-plate strips
rect m4 -90.5 63.6 66.0 67.3
foreach x {-65.125 -32.065 0.995 34.055} {
    rect m4 $x 63.0 [expr {$x + 29.61}] 63.6
}

# stage-1 inverter rows, drains face the common output riser
set yn 70.0
set yp 83.5
place sky130_fd_pr__nfet_01v8 XMN 0 $yn w 5 l 0.25 nf 80 set_x_to_guard 2.6 set_y_to_guard 1.6 viagl 100 viagr 100 viasrc 30
place sky130_fd_pr__pfet_01v8 XMP 0 $yp w 5 l 0.2 nf 74 set_x_to_guard 2.6 set_y_to_guard 1.6 viagl 100 viagr 100 viasrc 30

# end dummies, shorted to the rail
foreach side {-1 1} {
    set x [expr {$side * 22.43}]
    place sky130_fd_pr__nfet_01v8 XDN[expr {$side > 0}] $x $yn w 5 l 0.25 nf 1 guard 0
    rect m1 [expr {$x - 0.385}] [expr {$yn - 2.89}] [expr {$x + 0.385}] [expr {$yn + 2.89}]
    set x [expr {$side * 18.935}]
    place sky130_fd_pr__pfet_01v8 XDP[expr {$side > 0}] $x $yp w 5 l 0.2 nf 1 guard 0
    rect m1 [expr {$x - 0.36}] [expr {$yp - 2.935}] [expr {$x + 0.36}] [expr {$yp + 2.935}]
}

# gate bars with a contact in line with every finger at both ends, because the
# generator contacts alternate ends below 0.26 um, and a finger fed from one end
# has four times the gate resistance
proc gate_bars {yc nf pitch pad_y licon_y m1_y} {
    set x0 [expr {-($nf - 1) * $pitch / 2.0}]
    set xl [expr {$x0 - 0.165}]
    set xr [expr {-$x0 + 0.165}]
    foreach end {-1 1} {
        set p0 [expr {$yc + $end * [lindex $pad_y 0]}]
        set p1 [expr {$yc + $end * [lindex $pad_y 1]}]
        rect poly $xl [expr {min($p0, $p1)}] $xr [expr {max($p0, $p1)}]
        set c0 [expr {$yc + $end * [lindex $licon_y 0]}]
        set c1 [expr {$yc + $end * [lindex $licon_y 1]}]
        set cl [expr {min($c0, $c1)}]
        set ch [expr {max($c0, $c1)}]
        rect li $xl $cl $xr $ch
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            # the generator put the contact at the bottom of even fingers
            if {($k % 2 == 1) == ($end < 0)} {
                rect pc [expr {$x - 0.085}] $cl [expr {$x + 0.085}] $ch
            }
            rect mcon [expr {$x - 0.085}] $cl [expr {$x + 0.085}] $ch
        }
        set m0 [expr {$yc + $end * [lindex $m1_y 0]}]
        set m1 [expr {$yc + $end * [lindex $m1_y 1]}]
        rect m1 [expr {$x0 - 0.145}] [expr {min($m0, $m1)}] [expr {-$x0 + 0.145}] [expr {max($m0, $m1)}]
        set ym [expr {($m0 + $m1) / 2.0}]
        for {set x [expr {$x0 + 0.3}]} {$x < -$x0 - 0.3} {set x [expr {$x + 1.2}]} {
            rect via1 [expr {$x - 0.13}] [expr {$ym - 0.35}] [expr {$x + 0.13}] [expr {$ym + 0.35}]
        }
    }
}
gate_bars $yn 80 0.54 {2.63 2.94} {2.69 2.86} {2.66 4.2}
gate_bars $yp 74 0.49 {2.63 2.985} {2.735 2.905} {2.705 4.2}

# metal-2 gate bars over the metal-1 ones, out to the end links
foreach end {-1 1} {
    rect m2 -23.8 [expr {$yn + $end * 2.66}] 23.8 [expr {$yn + $end * 4.6}]
    rect m2 -20.5 [expr {$yp + $end * 2.705}] 20.5 [expr {$yp + $end * 4.6}]
}

# drains on a centre strap, sources on both sides of it, so the rails
# rather than out1 face the gate bars
proc strips {yc strips x0 pitch} {
    for {set j 0} {$j < $strips} {incr j} {
        set x [expr {$x0 + $pitch * $j}]
        if {$j % 2 == 0} {
            set ys [list [expr {$yc - 1.9}] [expr {$yc + 1.9}]]
            set h 0.35
        } else {
            set ys [list $yc]
            set h 0.6
        }
        foreach y $ys {
            rect m1 [expr {$x - 0.13}] [expr {$y - $h - 0.05}] [expr {$x + 0.13}] [expr {$y + $h + 0.05}]
            rect via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
        }
    }
}
strips $yn 81 -21.6 0.54
strips $yp 75 -18.13 0.49
foreach side {-1 1} {
    rect m2 -24.6 [expr {$yn + $side * 1.45}] 30.0 [expr {$yn + $side * 2.35}]
    rect m2 -21.1 [expr {$yp + $side * 1.45}] 30.0 [expr {$yp + $side * 2.35}]
}
rect m2 -21.8 [expr {$yn - 0.75}] 30.0 [expr {$yn + 0.75}]
rect m2 -18.3 [expr {$yp - 0.75}] 30.0 [expr {$yp + 0.75}]

# guard rings and dummies to the rails
foreach side {-1 1} {
    foreach {x y} [list [expr {$side * 24.345}] $yn [expr {$side * 22.43}] $yn \
                        [expr {$side * 20.875}] $yp [expr {$side * 18.935}] $yp] {
        foreach yc [list [expr {$y - 1.9}] [expr {$y + 1.9}]] {
            rect m1 [expr {$x - 0.13}] [expr {$yc - 0.4}] [expr {$x + 0.13}] [expr {$yc + 0.4}]
            rect via1 [expr {$x - 0.13}] [expr {$yc - 0.35}] [expr {$x + 0.13}] [expr {$yc + 0.35}]
        }
    }
}

# rails on metal 3 over the source straps
foreach side {-1 1} {
    foreach {y x0} [list $yn -24.6 $yp -21.1] {
        set y0 [expr {$y + $side * 1.45}]
        set y1 [expr {$y + $side * 2.35}]
        rect m3 $x0 [expr {min($y0, $y1)}] 30.0 [expr {max($y0, $y1)}]
        for {set x [expr {$x0 + 0.6}]} {$x < 29.5} {set x [expr {$x + 1.5}]} {
            rect via2 $x [expr {min($y0, $y1) + 0.15}] [expr {$x + 0.5}] [expr {max($y0, $y1) - 0.15}]
        }
    }
}

# common output riser on metal 4, clear of the rails below it
rect m4 25.5 [expr {$yn - 0.75}] 30.0 [expr {$yp + 0.75}]
foreach y [list $yn $yp] {
    rect m3 25.6 [expr {$y - 0.6}] 29.9 [expr {$y + 0.6}]
    for {set x 25.8} {$x < 29.5} {set x [expr {$x + 1.0}]} {
        rect via2 $x [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via3 $x [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
}

# ng: bottom bar of the nfet fed along its length from the top-plate spine,
# the top bar through metal-4 links at both ends
for {set x -21.0} {$x < 21.5} {set x [expr {$x + 3.0}]} {
    rect m3 [expr {$x - 0.4}] [expr {$yn - 4.4}] [expr {$x + 0.4}] [expr {$yn - 2.9}]
    rect via2 [expr {$x - 0.3}] [expr {$yn - 4.3}] [expr {$x + 0.3}] [expr {$yn - 3.0}]
    rect via3 [expr {$x - 0.3}] [expr {$yn - 4.3}] [expr {$x + 0.3}] [expr {$yn - 3.0}]
}
foreach side {-1 1} {
    set xa [expr {$side > 0 ? 22.3 : -23.8}]
    set xb [expr {$xa + 1.5}]
    rect m4 $xa 63.6 $xb [expr {$side > 0 ? $yn + 4.6 : 78.2}]
    foreach end {-1 1} {
        set y0 [expr {$yn + $end * 2.9}]
        set y1 [expr {$yn + $end * 4.4}]
        rect m3 [expr {$xa + 0.1}] [expr {min($y0, $y1)}] [expr {$xb - 0.1}] [expr {max($y0, $y1)}]
        rect via2 [expr {$xa + 0.2}] [expr {min($y0, $y1) + 0.1}] [expr {$xb - 0.2}] [expr {max($y0, $y1) - 0.1}]
        rect via3 [expr {$xa + 0.2}] [expr {min($y0, $y1) + 0.1}] [expr {$xb - 0.2}] [expr {max($y0, $y1) - 0.1}]
    }
}

# pg: both pfet bars joined by metal-4 links at the ends
foreach side {-1 1} {
    set xa [expr {$side > 0 ? 19.3 : -20.5}]
    set xb [expr {$xa + 1.2}]
    rect m4 $xa [expr {$yp - 4.6}] $xb [expr {$yp + 4.6}]
    foreach end {-1 1} {
        set y0 [expr {$yp + $end * 2.95}]
        set y1 [expr {$yp + $end * 4.45}]
        rect m3 [expr {$xa + 0.1}] [expr {min($y0, $y1)}] [expr {$xb - 0.1}] [expr {max($y0, $y1)}]
        rect via2 [expr {$xa + 0.2}] [expr {min($y0, $y1) + 0.1}] [expr {$xb - 0.2}] [expr {max($y0, $y1) - 0.1}]
        rect via3 [expr {$xa + 0.2}] [expr {min($y0, $y1) + 0.1}] [expr {$xb - 0.2}] [expr {max($y0, $y1) - 0.1}]
    }
}

# feedback resistor between the nfet row and the output riser
place sky130_fd_pr__res_generic_po XRF1 0 76.7 w 3 l 39 guard 0
turn XRF1 0 76.7
stack -21.4 75.6 -19.8 77.8 4
rect m4 -23.8 75.6 -19.8 77.8
stack 19.8 75.6 21.4 77.8 2
rect m2 19.8 75.6 30.0 77.8

# pfet gate coupling, bottom plates on pg, top plates down to the spine
place sky130_fd_pr__cap_mim_m3_1 XCP -58.0 84.0 w 29 l 29 nx 2 ny 1
rect m3 -27.5 79.0 -19.3 80.7
rect via3 -20.3 79.2 -19.5 80.5
rect m3 -58.6 69.3 -57.4 98.7
foreach x {-74.03 -41.97} {
    rect m4 [expr {$x - 14.0}] 67.0 [expr {$x + 12.5}] 69.9
}

# pfet gate bias resistor above the pfet row
place sky130_fd_pr__res_high_po_0p35 XRB 0 90.5 l 20 guard 0
turn XRB 0 90.5
stack -11.8 90.2 -10.2 90.8 2
rect m2 -11.8 87.5 -10.2 90.8
stack 10.2 90.2 11.8 90.8 2
rect m2 10.2 90.2 30.0 90.8

# ports and probed nets
label_on rf_in m3 -2.0 -62.4 2.0 -61.0 1
label_on out1 m4 28.5 79.0 30.0 81.0 2
label_on fb m2 28.5 76.0 30.0 77.4 3
label_on vbp m2 28.5 90.2 30.0 90.8 4
label_on vdd m3 28.5 85.1 30.0 85.7 5
label_on vss m3 28.5 67.8 30.0 68.4 6
label_on ng m4 0.0 64.0 2.0 66.0
label_on pg m3 -26.0 79.2 -24.0 80.5

gds write lna_stage1.gds
quit -noprompt
