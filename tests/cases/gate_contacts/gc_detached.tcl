load gc_detached -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev w 1 l 0.5 nf 4 topc 0 guard 0

# a contacted poly bar at poly spacing above the fingers, not joined to them
box values 0.29um 1.78um 3.16um 2.19um
paint poly
foreach x {0.455 1.245 2.035 2.825} {
    box values ${x}um 1.9um [expr {$x + 0.17}]um 2.07um
    paint pc
}
box values 0.29um 1.9um 3.16um 2.07um
paint li

gds write gc_detached.gds
quit -noprompt
