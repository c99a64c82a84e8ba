* made-up fet corner
.param toxe_n=4.1e-9
.inc "corner/fet_core.spice"
.lib ../shared/bins.lib.spice typical
