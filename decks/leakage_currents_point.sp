@levels@
op
let m_vdd = v(vpwr)
let m_supply = i(vpwr)
echo "point = @index@"
echo "vdd_applied = $&m_vdd"
echo "supply_current = $&m_supply"
@inputs@
destroy all
