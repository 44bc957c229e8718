* Hand-written reference for the hand-drawn test cell bzt_nand2 (tests only).
.subckt bzt_nand2 A B Y VPWR VGND
XMN0 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 Y B n1 VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
.ends
