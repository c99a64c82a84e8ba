* orvts device model playback @process@ @vdd@ V @temperature@ C
@models@
.temp @temperature@
.option noinit
vk k 0 dc 0
@devices@
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vk 0 @last@ 1
wrdata @file@ @columns@
echo "point = 0"
@applied@
.endc
.end
