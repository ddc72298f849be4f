load gc_bar_gap -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev w 1 l 0.25 nf 4

# the generator contacts fingers 1 and 3 at the bottom, 2 and 4 at the top
box values 0.675um 1.895um 2.625um 2.225um
paint poly
box values 0.675um 0.345um 2.625um 0.675um
paint poly

# finger 3 gets no contact of its own on the top bar
box values 0.755um 1.975um 0.925um 2.145um
paint pc
foreach x {1.295 2.375} {
    box values ${x}um 0.425um [expr {$x + 0.17}]um 0.595um
    paint pc
}

box values 0.675um 1.975um 2.625um 2.145um
paint li
box values 0.675um 0.425um 2.625um 0.595um
paint li

gds write gc_bar_gap.gds
quit -noprompt
