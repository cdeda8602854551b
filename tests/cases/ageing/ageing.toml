# Round values for the hand calculations of tests/test_ageing.py: NBTI tau is one year and PBTI tau ten.
note = "test values for hand calculations, not a model of any device"
temperature = 125
ages = ["1y", "10y"]

[nbti]
dvmax = 0.05
tau = 31557600
beta = 0.5

[pbti]
dvmax = 0.02
tau = 315576000
beta = 1
