* orvts pin capacitance @cell@ @condition@
@models@
@subckt@
.temp @temperature@
.option noinit method=gear reltol=1e-3
vpwr vpwr 0 dc @vdd@
@input_sources@
cload @output@ 0 @load@
xcell @connections@ @cell@
.control
@points@
.endc
.end
