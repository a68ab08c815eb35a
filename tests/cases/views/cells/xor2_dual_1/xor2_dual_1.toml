name = "xor2_dual_1"
family = "CPL"
inputs = ["A", "A_N", "B", "B_N"]
outputs = ["X", "X_N"]
legal = "(A ^ A_N) & (B ^ B_N)"

[function]
X = "A ^ B"
X_N = "!(A ^ B)"

[notes]
topology = "A dual-rail XOR case with made-up characterisation, 10 transistors in all."
