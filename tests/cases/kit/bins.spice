* binned model cards for the bin reader tests
.subckt sky130_fd_pr__nfet_demo d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_demo d g s b demo_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_demo
.model demo_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-5 version = 4.5
.model demo_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 8E-6 wmin = 4.2E-7
+ wmax = 1E-5
.model demo_model_other.1 nmos
+ level = 54 lmin = 9E-6 lmax = 2E-5 wmin = 4.2E-7 wmax = 1E-5
.subckt sky130_fd_pr__pfet_garbled d g s b
Mp d g s b garbled_model l = {l} w = {w}
.ends sky130_fd_pr__pfet_garbled
.model garbled_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = x wmin = 4.2E-7 wmax = 1E-5
.subckt sky130_fd_pr__pfet_short d g s b
Mp d g s b short_model
.ends sky130_fd_pr__pfet_short
.model short_model.1 pmos
+ level = 54 lmin = 1.5E-7 wmin = 4.2E-7 wmax = 1E-5
.subckt sky130_fd_pr__pfet_unbinned d g s b
Mp d g s b unbinned_model
.ends sky130_fd_pr__pfet_unbinned
