* orvts output capacitance small signal @cell@ @output@ @condition@
@models@
@subckt@
.temp @temperature@
.option noinit
vpwr vpwr 0 dc @vdd@
@input_sources@
vout @output@ 0 dc @bias@ ac 1
xcell @connections@ @cell@
.control
ac lin 1 1meg 1meg
let m_capacitance = abs(imag(i(vout)))/(2*pi*1e6)
echo "point = 0"
echo "capacitance = $&m_capacitance"
.endc
.end
