# encoding: utf-8
# tap layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))
include Pokick

cell = RowCell.new("tap", 4)

# Substrate tie
ptap_x, ptap_y, ptap_width, ptap_length = 0.46, NMOS_BOTTOM, 1.0, 1.0
cell.ptap(ptap_x, ptap_y, ptap_width, ptap_length)
cell.box(:metal1, ptap_x + 0.1, 0, ptap_x + ptap_width - 0.1, ptap_y + ptap_length - 0.1)

# NWell tie, 0.52 um wide so that its nBuLay meets NBL.a
ntap_x, ntap_y, ntap_width, ntap_length = 0.70, 4.84, 0.52, 1.5
cell.ntap(ntap_x, ntap_y, ntap_width, ntap_length)
cell.box(:metal1, ntap_x + 0.1, ntap_y + 0.1, ntap_x + ntap_width - 0.1, ROW_HEIGHT)

# Open the pSD band around the NWell tie (pSD.d1)
cell.cut(:psd, ntap_x - 0.03, ntap_y - 0.03, ntap_x + ntap_width + 0.03, ntap_y + ntap_length + 0.03)

cell.write(Pokick.output_path("tap"))
