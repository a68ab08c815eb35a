name = "bufc_case_1"
family = "static CMOS"
inputs = ["A"]
outputs = ["X"]

[function]
X = "A"
