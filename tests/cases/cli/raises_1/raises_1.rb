# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("raises_1", 2)
cell.nmos(0.10, 0.20, 0.74)
cell.write
