* pilar__dnulk_1: pilar__dnul_1 plus an output keeper for long storage (the paper's DNUL_keeper,
* section 3.2). After some double upsets one of N1/N3/N5 stays wrong until the next write and the
* output C-element leaves Q floating; the keeper then holds Q.
* Keeper: QB = !Q; Q is pulled down through nmos(QB) in series with nmos(N1) | nmos(N3) | nmos(N5),
* and up through pmos(QB) in series with pmos(N1) | pmos(N3) | pmos(N5). When N1 = N3 = N5 the
* output C-element drives Q and the keeper's path towards the other rail is open, so the keeper
* never fights the C-element (a struck Q is restored at full strength); when they differ the
* C-element is off and the keeper holds Q.
.subckt pilar__dnulk_1 D GATE Q VPWR VGND VPB VNB
XINVN CKN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINVP CKN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTG0N D GATE N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG0P D CKN N0 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTG1N D GATE N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG1P D CKN N2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTG2N D GATE N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG2P D CKN N4 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTG3N D GATE Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG3P D CKN Q VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* ISC0: C=N0 P=N4 N=N2 -> N1
XI0PC i0u N0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI0PP N1 N4 i0u VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI0NC i0d N0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI0NN N1 N2 i0d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ISC1 (clocked): C=N1 P=N5 N=N3 -> N2
XI1PC i1u2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI1PP i1u1 N5 i1u2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI1PK N2 GATE i1u1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI1NC i1d2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1NN i1d1 N3 i1d2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1NK N2 CKN i1d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ISC2: C=N2 P=N0 N=N4 -> N3
XI2PC i2u N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI2PP N3 N0 i2u VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI2NC i2d N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2NN N3 N4 i2d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ISC3 (clocked): C=N3 P=N1 N=N5 -> N4
XI3PC i3u2 N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI3PP i3u1 N1 i3u2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI3PK N4 GATE i3u1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI3NC i3d2 N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3NN i3d1 N5 i3d2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3NK N4 CKN i3d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ISC4: C=N4 P=N2 N=N0 -> N5
XI4PC i4u N4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI4PP N5 N2 i4u VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI4NC i4d N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4NN N5 N0 i4d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ISC5 (clocked): C=N5 P=N3 N=N1 -> N0
XI5PC i5u2 N5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI5PP i5u1 N3 i5u2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI5PK N0 GATE i5u1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XI5NC i5d2 N5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI5NN i5d1 N1 i5d2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI5NK N0 CKN i5d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output C-element, clocked: the clock devices next to Q, then N5, N3, N1
XTPC tu1 N5 tu2 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTPB tu2 N3 tu3 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTPA tu3 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTPK Q GATE tu1 VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XTNC td1 N5 td2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTNB td2 N3 td3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTNA td3 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTNK Q CKN td1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* keeper: QB = !Q, then the conditional holder on Q
XKIN QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKIP QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XKNQ Q QB kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN1 kn N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN3 kn N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN5 kn N5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKPQ Q QB kp VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XKP1 kp N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XKP3 kp N3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XKP5 kp N5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
.ends
