# NBTI and PBTI share tau and beta, so every age has xP / xN = 0.5 and the pairs of the ages lie on one line.
note = "test values for the derate fit, not a model of any device"
temperature = 125
ages = ["1y", "2y", "3y", "5y", "10y", "20y"]

[nbti]
dvmax = 0.06
tau = 1e8
beta = 0.25

[pbti]
dvmax = 0.03
tau = 1e8
beta = 0.25
