# encoding: utf-8
load File.join($root, "layout", "template.rb")

c = Trpass.cell("raises_1", 2)
c.nmos(0.10, 0.20, 0.74)
c.write
