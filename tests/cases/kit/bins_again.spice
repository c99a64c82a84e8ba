* a second definition of the demo subcircuit
.subckt sky130_fd_pr__nfet_demo d g s b
Mn d g s b demo_model
.ends sky130_fd_pr__nfet_demo
