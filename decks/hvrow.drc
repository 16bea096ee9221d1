# Pokick row deck

# Arguments
gds = $gds.to_s
cell_name = $cell.to_s
result = $result.to_s
{ "gds" => gds, "cell" => cell_name, "result" => result }.each do |name, value|
  raise "hvrow: give -rd #{name}=..." if value.empty?
end

# Load the cell
stream = RBA::Layout.new
stream.read(gds)
top = stream.cell(cell_name)
raise "hvrow: #{gds} holds no cell #{cell_name}" unless top
source(top)
report("hvrow #{cell_name}", $report) if $report && !$report.empty?

# Layers
activ = input(1, 0).merged
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0).merged
nbulay = input(32, 0)
thickgateox = input(44, 0)
boundary = input(189, 4)

# Outline
unless boundary.data.count == 1 && boundary.data.is_box?
  raise "hvrow: #{cell_name} needs one rectangle on 189/4 as its outline, found #{boundary.data.count} shapes"
end
dbu = stream.dbu
outline = boundary.data.bbox.to_dtype(dbu)
gate = (gatpoly & activ).merged

# Rule thickgateox: every gate wholly under ThickGateOx
bare_gates = gate.overlapping(gate - thickgateox)

# Rule thin_oxide: every Activ piece wholly under ThickGateOx
thin_activ = activ.overlapping(activ - thickgateox)

# Find the boost capacitors. A gate with no width under 1.0 um is one, and the fingers
# of one capacitor share its Activ, so each such Activ piece counts once.
capacitor_gates = gate.not_interacting(gate.width(1.0.um).edges)
capacitors = activ.overlapping(capacitor_gates)

# Tell PMOS from NMOS by the pSD over the gate. A tie butted to an NMOS capacitor
# brings pSD onto its Activ piece, which must not make it a PMOS one.
pmos_capacitors = activ.overlapping(capacitor_gates.overlapping(psd))
nmos_capacitors = activ.overlapping(capacitor_gates.not_overlapping(psd))

# Find the isolated p-wells: NWell holes wholly over nBuLay
holes = nwell.holes
p_wells = holes.not_overlapping(holes - nbulay) - nwell

# Find the NWell islands: reaching neither cell side, holding no nBuLay
frame = top.dbbox.enlarged(1.0, 1.0) + outline
sides = polygon_layer
sides.insert(RBA::DBox.new(frame.left, frame.bottom, outline.left + dbu, frame.top))
sides.insert(RBA::DBox.new(outline.right - dbu, frame.bottom, frame.right, frame.top))
islands = nwell.not_overlapping(sides).not_overlapping(nbulay)

# Rule pocket: each capacitor's Activ wholly inside its pocket
stray_nmos = nmos_capacitors.overlapping(nmos_capacitors - p_wells)
stray_pmos = pmos_capacitors.overlapping(pmos_capacitors - islands)

# Write the result
found = {
  "thickgateox" => bare_gates,
  "thin_oxide" => thin_activ,
  "pocket" => stray_nmos | stray_pmos,
  "capacitors" => capacitors
}
lines = ["cell #{cell_name}"]
found.each do |name, layer|
  boxes = layer.data.each.map { |polygon| polygon.bbox.to_dtype(dbu) }
  boxes.sort_by! { |box| [box.left, box.bottom, box.right, box.top] }
  lines << "#{name} #{boxes.size}"
  boxes.each { |box| lines << format("marker %s %.3f %.3f %.3f %.3f", name, box.left, box.bottom, box.right, box.top) }
  layer.output(name) if $report && !$report.empty?
end
lines << "end"
File.write(result, lines.join("\n") + "\n")
puts "hvrow: #{cell_name}: #{capacitors.count} boost capacitors, #{nmos_capacitors.count} NMOS and #{pmos_capacitors.count} PMOS"
