# PBTI switched off for the device-type check: only PMOS devices age. tau is short, so the shift has
# saturated at dVmax by 10y, and a device stressed half of the time gets 50 mV.
note = "test values for the device-type check, not a model of any device"
temperature = 125
ages = ["10y"]

[nbti]
dvmax = 0.1
tau = 1e6
beta = 1

[pbti]
dvmax = 0
tau = 1e6
beta = 1
