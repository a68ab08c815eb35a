# encoding: utf-8
load File.join($root, "layout", "template.rb")

c = Trpass.cell("inv_case_1", 3)
c.nmos(0.30, 0.59, 0.74)
c.pmos(0.30, 2.075, 1.12)
c.rect(:gatpoly, 0.64, 1.51, 0.77, 1.895)
c.poly_contact(0.705, 1.65)
c.rect(:metal1, 0.37, 0.22, 0.53, 0.59)
c.rect(:metal1, 0.37, 3.195, 0.53, 3.56)
c.pin("Y", [0.88, 0.59, 1.10, 3.195])
c.pin("A", [0.20, 1.57, 0.705, 1.73])
c.write
