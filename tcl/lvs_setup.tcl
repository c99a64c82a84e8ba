# netgen set-up for a C-only extraction against the kit's schematic: the kit's own set-up, with the
# extraction's parasitic capacitors left out, since the schematic has none
source $::env(ORVTS_NETGEN_SETUP)
ignore class "-circuit1 c"
