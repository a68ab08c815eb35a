name = "every_op_1"
family = "case"
inputs = ["A", "B", "C", "D"]
outputs = ["X"]

[function]
X = "((A ^ !B) & !C) | D | (A & B & C)"
