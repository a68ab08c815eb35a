# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("inv_case_1", 3)
cell.nmos(0.30, 0.59, 0.74)
cell.pmos(0.30, 2.075, 1.12)
cell.rect(:gatpoly, 0.64, 1.51, 0.77, 1.895)
cell.contact(0.705, 1.65, poly: true)
cell.rect(:metal1, 0.575, 1.57, 0.835, 1.73)
cell.rect(:metal1, 0.37, 0.22, 0.53, 0.59)
cell.rect(:metal1, 0.37, 3.195, 0.53, 3.56)
cell.pin("Y", [0.88, 0.59, 1.10, 3.195])
cell.pin("A", [0.20, 1.57, 0.705, 1.73])
cell.write
