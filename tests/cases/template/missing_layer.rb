# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("missing_layer_1", 2)
cell.rect(:nolayer, 0, 0, 0.2, 0.2)
