# encoding: utf-8
# rcload layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))

# Stated load
TARGET_OHM = 1000.0
TARGET_FF = 1000.0

# Typical kit values, SG13G2 Process Specification Sections 2.12 to 2.14
METAL2_SHEET_OHM = 0.088
VIA_OHM = 9.0
TOPVIA1_OHM = 2.2
MIM_AREA_FF_PER_UM2 = 1.5
MIM_PERIMETER_FF_PER_UM = 0.040

# Serpentine on Metal2; an even number of runs ends it at the bottom, beside the capacitor
WIRE_WIDTH = 0.30
WIRE_SPACE = 0.30
PITCH = WIRE_WIDTH + WIRE_SPACE
RUNS = 134
CORNER_SQUARES = 0.56

# Via stack from Metal2 to TopMetal1
VIA_CUTS = 2

# Placement
BOTTOM = 2.0
METAL5_GAP = 1.0
STRAP_OVERLAP = 1.64
VSS_PIN_HEIGHT = 1.0
MARGIN = 0.5
GRID = 0.005

LAYERS = {
  metal2: [10, 0], metal2_pin: [10, 2], metal2_label: [10, 25],
  metal5: [67, 0], metal5_pin: [67, 2], metal5_label: [67, 25],
  topmetal1: [126, 0], boundary: [189, 4]
}

raise "rcload: the serpentine needs an even number of runs" unless RUNS.even?

layout = RBA::Layout.new
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = layout.create_cell("rcload")
layers = LAYERS.transform_values { |(layer, datatype)| layout.layer(layer, datatype) }

box = lambda do |key, left, bottom, right, top|
  cell.shapes(layers.fetch(key)).insert(RBA::DBox.new(left, bottom, right, top))
end

label = lambda do |key, name, x, y|
  cell.shapes(layers.fetch(key)).insert(RBA::DText.new(name, RBA::DTrans.new(RBA::DVector.new(x, y))))
end

pcell = lambda do |name, parameters|
  variant = layout.create_cell(name, "SG13_dev", parameters)
  raise "rcload: the kit's PCell #{name} could not be made" unless variant
  raise "rcload: #{name} drew nothing" if variant.bbox.empty?
  variant
end

# Extent of a PCell's shapes on one layer, about its origin
extent = lambda do |variant, key|
  region = RBA::Region.new(variant.begin_shapes_rec(layers.fetch(key)))
  raise "rcload: #{variant.name} has nothing on #{key}" if region.is_empty?
  region.bbox.to_dtype(layout.dbu)
end

place = lambda do |variant, x, y|
  cell.insert(RBA::DCellInstArray.new(variant.cell_index, RBA::DTrans.new(RBA::DVector.new(x, y))))
end

# Size the square MIM for the stated capacitance, on the grid
side = (-4 * MIM_PERIMETER_FF_PER_UM + Math.sqrt((4 * MIM_PERIMETER_FF_PER_UM)**2 +
        4 * MIM_AREA_FF_PER_UM2 * TARGET_FF)) / (2 * MIM_AREA_FF_PER_UM2)
side = (side / GRID).round * GRID
mim = pcell.call("cmim", { "w" => format("%.3fu", side), "l" => format("%.3fu", side) })
stack = pcell.call("via_stack", {
  "b_layer" => "Metal2", "t_layer" => "TopMetal1",
  "vn_columns" => VIA_CUTS, "vn_rows" => VIA_CUTS, "vt1_columns" => VIA_CUTS, "vt1_rows" => VIA_CUTS
})
stack_metal2 = extent.call(stack, :metal2)
stack_metal5 = extent.call(stack, :metal5)
stack_topmetal1 = extent.call(stack, :topmetal1)
top_plate = extent.call(mim, :topmetal1)
bottom_plate = extent.call(mim, :metal5)

# Size the runs so that the wire and the via stack make the stated resistance
stack_ohm = (3 * VIA_OHM + TOPVIA1_OHM) / VIA_CUTS**2
squares = (TARGET_OHM - stack_ohm) / METAL2_SHEET_OHM
bends = 2 * (RUNS - 1)
centreline = (squares + bends * (1 - CORNER_SQUARES)) * WIRE_WIDTH
run_length = (centreline + (WIRE_WIDTH - PITCH) * (RUNS - 1) + stack_metal2.height) / RUNS
run_length = (run_length / GRID).round * GRID

# Draw the runs, joined alternately at the top and the bottom
RUNS.times do |run|
  left = run * PITCH
  box.call(:metal2, left, BOTTOM, left + WIRE_WIDTH, BOTTOM + run_length)
  next if run == RUNS - 1
  y = run.even? ? BOTTOM + run_length - WIRE_WIDTH : BOTTOM
  box.call(:metal2, left, y, left + PITCH + WIRE_WIDTH, y + WIRE_WIDTH)
end

# Input at the first run's free end
box.call(:metal2_pin, 0, BOTTOM, WIRE_WIDTH, BOTTOM + WIRE_WIDTH)
label.call(:metal2_label, "A", WIRE_WIDTH / 2, BOTTOM + WIRE_WIDTH / 2)

# Stack the far end up to TopMetal1, with the stack's Metal2 in the last run's lower corner
stack_x = (RUNS - 1) * PITCH - stack_metal2.left
stack_y = BOTTOM - stack_metal2.bottom
place.call(stack, stack_x, stack_y)

# Capacitor beside the stack, with the top plate's lower edge level with the stack's TopMetal1 (TM1.a)
mim_x = stack_x + stack_metal5.right + METAL5_GAP - bottom_plate.left
mim_y = stack_y + stack_topmetal1.bottom - top_plate.bottom
place.call(mim, mim_x, mim_y)

# Strap the stack to the top plate
box.call(:topmetal1, stack_x + stack_topmetal1.left, stack_y + stack_topmetal1.bottom,
         mim_x + top_plate.left + STRAP_OVERLAP, stack_y + stack_topmetal1.top)

# VSS on the bottom plate's margin beside the MIM
vss_left, vss_right = mim_x + side, mim_x + bottom_plate.right
box.call(:metal5_pin, vss_left, mim_y, vss_right, mim_y + VSS_PIN_HEIGHT)
label.call(:metal5_label, "VSS", (vss_left + vss_right) / 2, mim_y + VSS_PIN_HEIGHT / 2)

# Flatten, outline with a margin and move to the origin
cell.flatten(true)
outline = cell.dbbox.enlarged(MARGIN, MARGIN)
box.call(:boundary, outline.left, outline.bottom, outline.right, outline.top)
cell.transform(RBA::DTrans.new(RBA::DVector.new(-outline.left, -outline.bottom)))

options = RBA::SaveLayoutOptions.new
options.format = "GDS2"
options.gds2_write_timestamps = false
layout.write(Pokick.output_path("rcload"), options)
puts format("rcload: %d runs of %.3f um, %.1f squares, MIM %.3f um square, outline %.2f um by %.2f um",
            RUNS, run_length, squares, side, outline.width, outline.height)
