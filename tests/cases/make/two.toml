# Two cells at two corners, for the make tests
corners = ["slow_1p08V_125C", "typ_1p20V_25C"]
cells = ["sg13g2_nand2_1", "sg13g2_inv_1"]
