load gc_rotated -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 dev w 1 l 0.5 nf 4
select cell dev
rotate 90
gds write gc_rotated.gds
quit -noprompt
