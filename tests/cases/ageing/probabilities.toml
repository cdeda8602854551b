# Unequal pin probabilities, so that a stress probability taken as 1 - p shows
[sg13g2_o21ai_1]
A1 = 0.2
A2 = 0.7
B1 = 0.9
