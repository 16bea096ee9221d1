# encoding: utf-8
# tap layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))
include Pokick

cell = RowCell.new("tap", TAP_SITES)

# Substrate tie
cell.ptap(PTAP_X, PTAP_Y, PTAP_WIDTH, PTAP_LENGTH)
cell.box(:metal1, PTAP_X + 0.1, 0, PTAP_X + PTAP_WIDTH - 0.1, PTAP_Y + PTAP_LENGTH - 0.1)

# NWell tie
cell.ntap(NTAP_X, NTAP_Y, NTAP_WIDTH, NTAP_LENGTH)
cell.box(:metal1, NTAP_X + 0.1, NTAP_Y + 0.1, NTAP_X + NTAP_WIDTH - 0.1, ROW_HEIGHT)

# Open the pSD band around the NWell tie (pSD.d1)
cell.cut(:psd, NTAP_X - 0.03, NTAP_Y - 0.03, NTAP_X + NTAP_WIDTH + 0.03, NTAP_Y + NTAP_LENGTH + 0.03)

cell.write(Pokick.output_path("tap"))
