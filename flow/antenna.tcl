# The antenna check of the routed sel_weave block: OpenROAD's check_antennas on a database
# (the finished 6_final.odb, or a copy), against the antenna rules of the kit's tech LEF that
# the database carries.  Environment: SW_ODB, SW_REPORT (the violating nets, one block each).
read_db $::env(SW_ODB)
check_antennas -report_file $::env(SW_REPORT)
puts "SW_ANTENNA_DONE $::env(SW_ODB)"
