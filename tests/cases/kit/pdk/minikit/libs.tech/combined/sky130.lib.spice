* hand-written library shaped like the kit's combined library; values are made up

* typical
.LIB tt
.param mc_mm_switch=0
.param corner_factor=1
+ process_factor=1

.include "models/fet_tt.spice"
.include models/res_nom.spice
.endl tt

* an include that reaches a missing file two levels down
.lib broken
.param mc_mm_switch=0
.include models/fet_broken.spice
.endl broken

* a card the reader does not take
.lib stray
.param mc_mm_switch=0
.option scale=1e-6
.endl stray

* a section closed under another name
.lib misnamed
.param mc_mm_switch=0
.endl tt

.lib unclosed
.param mc_mm_switch=0
