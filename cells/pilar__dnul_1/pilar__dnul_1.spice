* pilar__dnul_1: DNU-tolerant latch (Yan et al., DNUL, sections 3.1-3.2). GATE = 1: transparent.
* CKN = !GATE is made in the cell. TG0-TG2 write D onto N0, N2, N4; TG3 drives Q directly.
* ISCi: C = Ni, P = N(i+4), N = N(i+2), output N(i+1); ISC1, ISC3, ISC5 clocked (on in hold),
* their clock devices next to the output. In every ISC the C device sits next to the rail
* (the split-input device between it and the output or the clock device).
* The output C-element (N1, N3, N5 -> Q) is clocked too, so it never fights TG3.
.subckt pilar__dnul_1 D GATE Q VPWR VGND VPB VNB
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
.ends
