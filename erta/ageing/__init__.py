"""BTI ageing: stress probabilities, threshold shifts and the aged netlist."""
