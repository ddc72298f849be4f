load gc_no_gate -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_po res w 1 l 5
gds write gc_no_gate.gds
quit -noprompt
