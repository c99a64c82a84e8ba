* hand-written cells shaped like the kit's netlists; sizes are made up

.subckt demo_inv_1 A VGND VNB VPB VPWR
+ Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* a comment between devices
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1.2e+06u l=150000u
.ends

.subckt demo_bad_width A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000uu l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt demo_three_nodes A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt demo_unclosed A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

.subckt demo_after A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
