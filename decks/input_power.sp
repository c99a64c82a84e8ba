* orvts input power @cell@ @condition@
@models@
@subckt@
.temp @temperature@
.option noinit method=gear reltol=1e-3
vpwr vpwr 0 dc @vdd@
@input_sources@
@loads@
xcell @connections@ @cell@
.control
@points@
.endc
.end
