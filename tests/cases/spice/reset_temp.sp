* inv_1 fall delay at 125 C, two points with reset between them
* run with a link named pdk to $PDK_ROOT beside the deck
.lib "pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option noinit

vdd vpwr 0 1.8
vin a 0 pwl(0 0 150p 0 177.778p 1.8)
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 5f

.control
* The temperature is set here, not by .temp: ngspice 45 keeps a netlist .temp
* across reset, but drops this one and runs the second point at 27 C.
option temp=125
let k = 0
while k < 2
  if k > 0
    reset
  end
  tran 1p 600p
  meas tran m_vdd find v(vpwr) at=0
  meas tran m_slew trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
  meas tran m_tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  echo "point = $&k"
  echo "vdd_applied = $&m_vdd"
  echo "slew_applied = $&m_slew"
  echo "cell_fall = $&m_tf"
  let k = k + 1
end
.endc
.end
