@levels@
op
let m_vdd = v(vpwr)
let m_power = @power@
echo "point = @index@"
echo "vdd_applied = $&m_vdd"
echo "leakage = $&m_power"
@outputs@
destroy all
