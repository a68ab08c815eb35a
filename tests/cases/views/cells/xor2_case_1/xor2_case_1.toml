name = "xor2_case_1"
family = "static CMOS"
inputs = ["A", "B"]
outputs = ["X"]

[function]
X = "A ^ B"

[notes]
topology = "A single-rail XOR case with made-up characterisation."
