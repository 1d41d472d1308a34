* kanaryflop: cell schematics (written from each family's topology)

.subckt kanaryflop__or4_1 A B C D VGND VNB VPB VPWR X
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A0 Y A p001 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0B0 p001 B p002 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0C0 p002 C p003 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0D0 p003 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0A1 Y A p011 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0B1 p011 B p012 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0C1 p012 C p013 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0D1 p013 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1D0 Y D p101 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1C0 p101 C p102 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1B0 p102 B p103 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1A0 p103 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1D1 Y D p111 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1C1 p111 C p112 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1B1 p112 B p113 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1A1 p113 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMPX0_0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMPX0_1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMNX0b X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX0t X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__or4_1

.subckt kanaryflop__or4_2 A B C D VGND VNB VPB VPWR X
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0A0 Y A p001 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0B0 p001 B p002 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0C0 p002 C p003 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0D0 p003 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0A1 Y A p011 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0B1 p011 B p012 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0C1 p012 C p013 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP0D1 p013 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1D0 Y D p101 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1C0 p101 C p102 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1B0 p102 B p103 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1A0 p103 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1D1 Y D p111 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1C1 p111 C p112 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1B1 p112 B p113 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP1A1 p113 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMPX0_0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMPX0_1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMNX0b X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX0t X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPX1_0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMPX1_1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMNX1b X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX1t X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__or4_2

.subckt kanaryflop__razor_1 CLK D VGND VNB VPB VPWR ERR Q
XMPCKB ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCKB ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCK ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCK ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI1a CI1_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI1b m D CI1_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI1a CI1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI1b m ckb CI1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI2a CI2_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI2b m ckb CI2_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI2a CI2_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI2b m mb CI2_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI3a CI3_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI3b s ckb CI3_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI3a CI3_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNCI3b s mb CI3_n VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPCI4a CI4_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI4b s sb CI4_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI4a CI4_n sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI4b s ckb CI4_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNS sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI5a CI5_p D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI5b h ckb CI5_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI5a CI5_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI5b h D CI5_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI6a CI6_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI6b h hb CI6_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI6a CI6_n hb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI6b h ckb CI6_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH hb h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNH hb h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXA1 xn ckb xa1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXA2 xa1 hb xa2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXA3 xa2 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB1 xn sb xb1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB2 xb1 h xb2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB3 xb2 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX1 e s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX2 e hb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX3 xn sb e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX4 xn h e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXGa xn ckb e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXGb xn ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPERR ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__razor_1

.subckt kanaryflop__razor_2 CLK D VGND VNB VPB VPWR ERR Q
XMPCKB ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCKB ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCK ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCK ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI1a CI1_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI1b m D CI1_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI1a CI1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI1b m ckb CI1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI2a CI2_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI2b m ckb CI2_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI2a CI2_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI2b m mb CI2_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI3a CI3_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMPCI3b s ckb CI3_p VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCI3a CI3_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNCI3b s mb CI3_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCI4a CI4_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI4b s sb CI4_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI4a CI4_n sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI4b s ckb CI4_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNS sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ_0 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ_0 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPQ_1 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ_1 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPCI5a CI5_p D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI5b h ckb CI5_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI5a CI5_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI5b h D CI5_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI6a CI6_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI6b h hb CI6_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI6a CI6_n hb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI6b h ckb CI6_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH hb h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNH hb h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXA1 xn ckb xa1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXA2 xa1 hb xa2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXA3 xa2 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB1 xn sb xb1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB2 xb1 h xb2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB3 xb2 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX1 e s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX2 e hb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX3 xn sb e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX4 xn h e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXGa xn ckb e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXGb xn ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPERR_0 ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR_0 ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPERR_1 ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR_1 ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__razor_2

.subckt kanaryflop__razor_4 CLK D VGND VNB VPB VPWR ERR Q
XMPCKB ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCKB ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCK ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCK ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCI1a CI1_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI1b m D CI1_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI1a CI1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI1b m ckb CI1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI2a CI2_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI2b m ckb CI2_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI2a CI2_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI2b m mb CI2_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPCI3a CI3_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMPCI3b s ckb CI3_p VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNCI3a CI3_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNCI3b s mb CI3_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCI4a CI4_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI4b s sb CI4_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI4a CI4_n sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI4b s ckb CI4_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNS sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ_0 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ_0 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPQ_1 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ_1 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPQ_2 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ_2 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPQ_3 Q s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNQ_3 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPCI5a CI5_p D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI5b h ckb CI5_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI5a CI5_n ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI5b h D CI5_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCI6a CI6_p ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMPCI6b h hb CI6_p VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNCI6a CI6_n hb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI6b h ckb CI6_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH hb h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.77 l=0.15
XMNH hb h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXA1 xn ckb xa1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXA2 xa1 hb xa2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXA3 xa2 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB1 xn sb xb1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB2 xb1 h xb2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNXB3 xb2 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX1 e s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX2 e hb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX3 xn sb e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX4 xn h e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXGa xn ckb e VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXGb xn ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPERR_0 ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR_0 ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPERR_1 ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR_1 ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPERR_2 ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR_2 ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPERR_3 ERR xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.97 l=0.15
XMNERR_3 ERR xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kanaryflop__razor_4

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
