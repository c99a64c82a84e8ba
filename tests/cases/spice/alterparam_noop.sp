* inv_1 fall delay at 1.80 and 1.62 V, the supply stepped by alterparam alone
* run with a link named pdk to $PDK_ROOT beside the deck
.lib "pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option noinit
.temp 27
.param vdd_value=1.8

vdd vpwr 0 {vdd_value}
vin a 0 pwl(0 0 150p 0 177.778p {vdd_value})
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 5f

.control
let k = 0
while k < 2
  if k > 0
    alterparam vdd_value=1.62
  end
  tran 1p 600p
  meas tran m_vdd find v(vpwr) at=0
  meas tran m_tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  echo "point = $&k"
  echo "vdd_applied = $&m_vdd"
  echo "cell_fall = $&m_tf"
  let k = k + 1
end
.endc
.end
