* Hand-written reference for the hand-drawn test cell bzt_inv (tests only).
.subckt bzt_inv A Y VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
.ends
