# Outcome of svaricap_hot.spice with its .temp line set to each temperature (C). A run that
# finishes prints last_time equal to the stop time of its tran line. A run that stops prints
# the message below and no last_time.
finish = [27.0, 50.0]
stop = [60.0, 85.0]
message = "Timestep too small; initial timepoint: trouble with xv:dsubw-instance"
