* hand-written cells for the failure paths of the stage model; sizes are made up

* A pulls Y down beside B, but only B pulls it up
.subckt demo_one_sided A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* A pulls n1 down and B pulls it up, so n1 floats with A low and B high and is driven both ways with A high and B low
.subckt demo_contention A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
