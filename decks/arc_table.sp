* orvts arc table @cell@ @group@ @condition@
@models@
@subckt@
.temp @temperature@
.option noinit method=gear reltol=1e-3
vpwr vpwr 0 dc @vdd@
vin @input@ 0 pulse(0 @vdd@ 0 1p 1p 1n 2n)
@side_sources@
cload @output@ 0 1f
xcell @connections@ @cell@
.control
@points@
.endc
.end
