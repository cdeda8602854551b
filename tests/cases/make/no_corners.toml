# Cells but no corners
corners = []
cells = ["sg13g2_inv_1"]
