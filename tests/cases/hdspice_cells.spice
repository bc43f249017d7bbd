* Stand-in cells with the kit's pin orders, for the transistor netlist tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nor2b_1 A B_N VGND VNB VPB VPWR Y
X0 bn B_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 bn B_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y bn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y bn p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
X0 ck CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 ck CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 Q D ck RESET_B
+ sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
