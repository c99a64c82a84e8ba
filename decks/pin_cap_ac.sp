* orvts pin capacitance small signal @cell@ @pin@ @condition@
@models@
@subckt@
.temp @temperature@
.option noinit
vpwr vpwr 0 dc @vdd@
@input_sources@
cload @output@ 0 @load@
xcell @connections@ @cell@
.control
@points@
.endc
.end
