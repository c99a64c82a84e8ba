* orvts device curves @process@ @temperature@ C
@models@
.temp @temperature@
.option noinit
vg g 0 dc 0
egp gp 0 g 0 -1
@devices@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
@points@
.endc
.end
