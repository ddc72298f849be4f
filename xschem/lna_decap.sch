v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply decoupling: damped nmos gate capacitance} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 200 100 0 0 {name=RD W=40 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=top}
T {about 1.2 ohm: damps 1 nh of package against the array to a q near 1} 220 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MC W=2000 L=20 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 220 330 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l6 lab=vss}
T {40000 um2 of gate in 20 um fingers, about 310 pf at tt, within 0.05 mm2: resonance with 1 nh near 290 mhz, below the band} 240 320 0 0 0.2 0.2 {}
