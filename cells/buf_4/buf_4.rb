# encoding: utf-8
# buf_4 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))
include Pokick

cell = RowCell.new("buf_4", 10)

# Devices: finger 0 is the input stage, fingers 1 to 3 the output stage
n = cell.nmos(0.29, 5.32, 4)
p = cell.pmos(0.49, 11.72, 4)

# Sources to the rails
[1, 3].each do |k|
  cell.box(:metal1, n.column(k)[0], 0, n.column(k)[1], n.bottom)
  cell.box(:metal1, p.column(k)[0], p.top, p.column(k)[1], ROW_HEIGHT)
end

# Output stage gates on one poly bar
bar_bottom, bar_top = 2.60, 2.90
(1..3).each do |k|
  cell.box(:gatpoly, n.gate(k)[0], n.top, n.gate(k)[1], bar_top)
  cell.box(:gatpoly, p.gate(k)[0], bar_bottom, p.gate(k)[1], p.bottom)
end
cell.box(:gatpoly, n.gate(1)[0], bar_bottom, n.gate(3)[1], bar_top)
strap_y = (bar_bottom + bar_top) / 2
cell.poly_contact(n.gate_centre(1), strap_y, 0.26, 0.26)

# Input stage drain to the output stage gates
cell.box(:metal1, n.column(0)[0], n.top, n.column(0)[1], strap_y + 0.12)
cell.box(:metal1, p.column(0)[0], strap_y - 0.12, p.column(0)[1], p.bottom)
cell.box(:metal1, n.column(0)[0], strap_y - 0.12, n.gate_centre(1) + 0.13, strap_y + 0.12)

# Input
cell.box(:gatpoly, p.gate(0)[0], n.top, n.gate(0)[1], p.bottom)
a_x, a_y = (p.gate(0)[0] + n.gate(0)[1]) / 2, cell.track(8)
cell.poly_contact(a_x, a_y)
cell.pin("A", a_x - 0.13, a_y - 0.22, a_x + 0.47, a_y + 0.22)

# Output columns 2 and 4, strapped on track 5
left = [n.column(2)[0], p.column(2)[0]].min
right = [n.column(4)[1], p.column(4)[1]].max
cell.box(:metal1, left, n.bottom, [n.column(2)[1], p.column(2)[1]].max, p.top)
cell.box(:metal1, [n.column(4)[0], p.column(4)[0]].min, n.bottom, right, p.top)
cell.pin("Y", left, cell.track(5) - 0.12, right, cell.track(5) + 0.12)

cell.write(Pokick.output_path("buf_4"))
