read_db $::env(DRC_ODB)

# The stock flow places fillers after detailed routing, so the final database is checked again.
drt::check_drc -output_file $::env(DRC_REPORT)
