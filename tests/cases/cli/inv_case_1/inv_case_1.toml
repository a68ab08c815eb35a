name = "inv_case_1"
family = "static CMOS"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
