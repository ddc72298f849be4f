load gc_both_ends -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev w 1 l 0.5 nf 4
gds write gc_both_ends.gds
quit -noprompt
