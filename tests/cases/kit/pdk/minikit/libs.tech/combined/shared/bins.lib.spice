* made-up bin tables split by section
.lib typical
.include bins_typical.spice
.endl typical

.lib slow
.include bins_slow.spice
.endl slow
