# The CI sample's cells in another order than the ci chain, each through another pin
receiver = "sg13g2_inv_1"

[[stage]]
cell = "sg13g2_nor2_1"
pin = "B"
sides = { A = 0 }
receivers = 3

[[stage]]
cell = "sg13g2_xnor2_1"
pin = "B"
sides = { A = 0 }

[[stage]]
cell = "sg13g2_buf_8"
receivers = 1

[[stage]]
cell = "sg13g2_nand2_1"
pin = "B"
sides = { A = 1 }

# TE_B is set from three_state
[[stage]]
cell = "sg13g2_ebufn_2"
