# encoding: utf-8
# inv_1 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))
include Pokick

cell = RowCell.new("inv_1", 4)

# Devices
n = cell.nmos(0.32, 1.0)
p = cell.pmos(0.37, 2.2)

# Sources to the rails
cell.box(:metal1, *[n.column(0)[0], 0, n.column(0)[1], n.bottom])
cell.box(:metal1, *[p.column(0)[0], p.top, p.column(0)[1], ROW_HEIGHT])

# Gate
cell.box(:gatpoly, p.gate(0)[0], n.top, p.gate(0)[1], p.bottom)
a_y = cell.track(6)
cell.poly_contact(n.gate_centre(0), a_y)
cell.pin("A", 0.40, a_y - 0.22, 1.12, a_y + 0.22)

# Output
cell.pin("Y", [n.column(1)[0], p.column(1)[0]].min, n.bottom, [n.column(1)[1], p.column(1)[1]].max, p.top)

cell.write(Pokick.output_path("inv_1"))
