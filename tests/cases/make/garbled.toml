corners = ["slow_1p08V_125C"
cells = ["sg13g2_inv_1"]
