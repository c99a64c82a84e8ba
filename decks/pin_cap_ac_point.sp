alter @source@ dc = @bias@
ac lin 1 1meg 1meg
let m_capacitance = abs(imag(i(@source@)))/(2*pi*1e6)
echo "point = @index@"
echo "capacitance = $&m_capacitance"
destroy all
