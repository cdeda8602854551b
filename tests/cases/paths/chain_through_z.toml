# The through_z chain: an enabled sg13g2_ebufn_2 inside the chain, into sg13g2_buf_8 and 20 fF
load = 0.02
slew = 0.05

[[stage]]
cell = "sg13g2_inv_1"
receivers = 0

[[stage]]
cell = "sg13g2_nand2_1"
pin = "A"
sides = { B = 1 }
receivers = 0

[[stage]]
cell = "sg13g2_nor2_1"
pin = "A"
sides = { B = 0 }
receivers = 0

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "B1"
sides = { A1 = 1, A2 = 0 }
receivers = 0

[[stage]]
cell = "sg13g2_xnor2_1"
pin = "A"
sides = { B = 0 }
receivers = 0

# TE_B is set from three_state
[[stage]]
cell = "sg13g2_ebufn_2"
pin = "A"
receivers = 0

[[stage]]
cell = "sg13g2_buf_8"
