# The routed sel_weave block as CDL: OpenROAD write_cdl, instance pin order taken from
# the masters' .SUBCKT lines (the kit's CDL for its cells; our cells' descriptions).  Inputs from the environment: SW_ODB, SW_CDL_MASTERS,
# SW_CDL_OUT.
read_db $::env(SW_ODB)
write_cdl -masters $::env(SW_CDL_MASTERS) $::env(SW_CDL_OUT)
