* kanaryflop: cell schematics (written from each family's topology)

.subckt kanaryflop__or4_1 A B C D VGND VNB VPB VPWR X
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A Y A p01 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP0B p01 B p02 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP0C p02 C p03 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP0D p03 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1D Y D p11 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1C p11 C p12 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1B p12 B p13 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1A p13 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMPX0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMNX0b X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX0t X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__or4_1

.subckt kanaryflop__or4_2 A B C D VGND VNB VPB VPWR X
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A Y A p01 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP0B p01 B p02 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP0C p02 C p03 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP0D p03 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1D Y D p11 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1C p11 C p12 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1B p12 B p13 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP1A p13 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMPX0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMNX0b X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX0t X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPX1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMNX1b X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX1t X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__or4_2

.subckt kanaryflop__errlatch_1 CLR_B E VGND VNB VPB VPWR ERR
XMNE x E qb VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMNQ qb q x VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMNC VGND CLR_B x VNB sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
XMPC qb CLR_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPE0 VPWR E y0 VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPQ0 y0 q qb VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPE1 VPWR E y1 VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPQ1 y1 q qb VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPINVQ q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNINVQ q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPINVERR ERR qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNINVERR ERR qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__errlatch_1
