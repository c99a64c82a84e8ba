* orvts leakage @cell@ @condition@
@models@
@subckt@
.temp @temperature@
.option noinit gmin=@gmin@
vpwr vpwr 0 dc @vdd@
@input_sources@
xcell @connections@ @cell@
.control
@points@
.endc
.end
