* orvts input edges @cell@ @condition@ @pin@
@models@
@subckt@
.temp @temperature@
.option noinit method=gear reltol=1e-3
vpwr vpwr 0 dc @vdd@
@input_sources@
@loads@
xcell @connections@ @cell@
.control
tran @step@ @stop@ 0 @step@
let supply_power = -v(vpwr)*i(vpwr)
meas tran m_rise_slew trig v(@pin@) val=@slew_low@ rise=1 targ v(@pin@) val=@slew_high@ rise=1
meas tran m_fall_slew trig v(@pin@) val=@slew_high@ fall=1 targ v(@pin@) val=@slew_low@ fall=1
meas tran m_rise_energy integ supply_power from=@rise_from@ to=@rise_to@
meas tran m_fall_energy integ supply_power from=@fall_from@ to=@fall_to@
meas tran m_rise_standing find supply_power at=@rise_from@
meas tran m_fall_standing find supply_power at=@fall_from@
let m_vdd = v(vpwr)[0]
echo "point = 0"
echo "vdd_applied = $&m_vdd"
echo "slew_applied = $&m_rise_slew"
echo "energy = $&m_rise_energy"
echo "standing = $&m_rise_standing"
echo "point = 1"
echo "vdd_applied = $&m_vdd"
echo "slew_applied = $&m_fall_slew"
echo "energy = $&m_fall_energy"
echo "standing = $&m_fall_standing"
.endc
.end
