# encoding: utf-8
load File.join($root, "layout", "template.rb")

cell = Trpass.cell("geometry_case_1", 20)
report = lambda do |name, device|
  puts "#{name} columns=#{device.columns.join(',')} gates=#{device.gates.join(',')} length=#{device.length}"
end

report.call("nmos_013", cell.nmos(0.20, 0.48, 0.74))
report.call("nmos_020", cell.nmos(1.30, 0.48, 0.74, l: 0.20))
report.call("pmos_013_ng2", cell.pmos(2.40, 2.74, 1.12, ng: 2))
report.call("pmos_narrow", cell.pmos(4.00, 3.05, 0.2))
report.call("strip_013", cell.strip(:nmos, 5.20, 0.48, 0.74, [0.34, 0.34]))
report.call("strip_020", cell.strip(:nmos, 6.30, 0.48, 0.74, [0.34, 0.34], l: 0.20))
report.call("strip_013_ng2", cell.strip(:pmos, 7.40, 2.74, 0.56, [0.34, 0.38, 0.34]))

cell.contact(9.50, 1.00, poly: true)
cell.top.shapes(cell.layer(:cont)).each { |shape| puts "cont #{shape.box}" if shape.box.left > 9000 && shape.box.bottom > 500 }
cell.top.shapes(cell.layer(:gatpoly)).each { |shape| puts "pad #{shape.box}" if shape.box.left > 9000 && shape.box.bottom > 500 }

cell.template["layers"].each { |key, number| puts "layer #{key}=#{number.map(&:to_i).join('/')}" }
