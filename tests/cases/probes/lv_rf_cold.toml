# Outcome of lv_rf_cold.spice with its .temp line set to each temperature (C). A run that
# finishes prints last_time equal to the stop time of its tran line. A run that stops prints
# a "Timestep too small" line ending in the message below, and a last_time short of the stop time.
finish = [0.0, 27.0]
stop = [-40.0, -20.0]
message = 'trouble with node "com"'
