# two.toml with a third cell
corners = ["slow_1p08V_125C", "typ_1p20V_25C"]
cells = ["sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_nor2_1"]
