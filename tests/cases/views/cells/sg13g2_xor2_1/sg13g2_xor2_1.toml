name = "sg13g2_xor2_1"
family = "static CMOS"
inputs = ["A", "B"]
outputs = ["X"]

[function]
X = "A ^ B"
