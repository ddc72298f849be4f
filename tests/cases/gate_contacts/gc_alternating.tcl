load gc_alternating -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev w 1 l 0.25 nf 4
gds write gc_alternating.gds
quit -noprompt
