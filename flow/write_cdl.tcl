# The routed sel_weave block as CDL: OpenROAD write_cdl, instance pin order taken from
# the merged cell CDL (kit + ours).  Inputs from the environment: SW_ODB, SW_CDL_MASTERS,
# SW_CDL_OUT.
read_db $::env(SW_ODB)
write_cdl -masters $::env(SW_CDL_MASTERS) $::env(SW_CDL_OUT)
