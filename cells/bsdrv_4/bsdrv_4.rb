# encoding: utf-8
# bsdrv_4 layout

load File.expand_path("../../layout/row.rb", File.dirname(__FILE__))
include Pokick

cell = RowCell.new("bsdrv_4", 90)

# Boost capacitors, as drawn
CP_WIDTH = 3.32
CP_LENGTH = 7.80
CN_WIDTH = 2.22
CN_LENGTH = 10.40

# Horizontal Metal2 wires
NN_Y = 2.10
A_Y = 2.94
PP_Y = 3.36
PP_POCKET_Y = 4.20
INB_Y = 5.51

# Input pair: MP2 and MP0 share VDD, MN2 and MN0 share VSS, all four gates on A
pair_p = cell.pmos(0.30, 4.0, 2)
pair_n = cell.nmos(0.30, 2.0, 2)

# Output stage, buf_4's
mp1 = cell.pmos(2.90, 8.79, 3)
mn1 = cell.nmos(2.90, 3.99, 3)

# Rails
[pair_p.column(1), mp1.column(0), mp1.column(2)].each { |left, right| cell.box(:metal1, left, pair_p.top, right, ROW_HEIGHT) }
[pair_n.column(1), mn1.column(0), mn1.column(2)].each { |left, right| cell.box(:metal1, left, 0, right, pair_n.bottom) }

# A on the input pair's gates
[0, 1].each do |k|
  cell.box(:gatpoly, pair_n.gate(k)[0], pair_n.top, pair_n.gate(k)[1], 3.25)
  cell.box(:gatpoly, pair_p.gate(k)[0], 2.95, pair_p.gate(k)[1], pair_p.bottom)
end
cell.box(:gatpoly, pair_p.gate(0)[0], 2.95, pair_n.gate(1)[1], 3.25)
a_x = (pair_p.gate(0)[1] + pair_p.gate(1)[0]) / 2
cell.poly_contact(a_x, 3.10, 0.26, 0.30)
cell.pin("A", 0.95, 2.375, 1.75, 3.32)
cell.via(a_x, A_Y)

# INB from the input pair's drains
cell.box(:metal1, pair_p.column(2)[0], pair_n.top - 0.04, pair_n.column(2)[1], pair_p.bottom + 0.04)
cell.box(:metal1, pair_n.column(2)[0], pair_n.bottom, pair_n.column(2)[1], pair_n.top)
cell.box(:metal1, pair_p.column(2)[0], pair_p.bottom, pair_p.column(2)[1], pair_p.top)
inb_x = (pair_p.column(2)[0] + pair_p.column(2)[1]) / 2
cell.via(inb_x, INB_Y)

# NN and PP from the precharge drains
nn_x = (pair_n.column(0)[0] + pair_n.column(0)[1]) / 2
cell.box(:metal1, pair_n.column(0)[0], pair_n.bottom, pair_n.column(0)[1], NN_Y)
cell.via(nn_x, NN_Y)
pp_x = (pair_p.column(0)[0] + pair_p.column(0)[1]) / 2
cell.box(:metal1, pair_p.column(0)[0], PP_Y, pair_p.column(0)[1], pair_p.top)
cell.via(pp_x, PP_Y)

# MN1 gates on one poly bar, fed with NN
bar_top = 2.25
(0..2).each { |k| cell.box(:gatpoly, mn1.gate(k)[0], mn1.top, mn1.gate(k)[1], bar_top) }
cell.box(:gatpoly, mn1.gate(0)[0], 1.95, mn1.gate(2)[1], bar_top)
cell.poly_contact(5.0, NN_Y, 0.29, 0.29)
cell.via(5.0, NN_Y)

# MP1 gates on one poly bar, fed with PP
(0..2).each { |k| cell.box(:gatpoly, mp1.gate(k)[0], 3.21, mp1.gate(k)[1], mp1.bottom) }
cell.box(:gatpoly, mp1.gate(0)[0], 3.21, mp1.gate(2)[1], 3.51)
cell.poly_contact(4.8, PP_Y, 0.29, 0.29)
cell.via(4.8, PP_Y)

# Output
y_left = [mp1.column(1)[0], mn1.column(1)[0]].min
y_right = [mp1.column(3)[1], mn1.column(3)[1]].max
cell.box(:metal1, y_left, mn1.bottom, [mp1.column(1)[1], mn1.column(1)[1]].max, mp1.top)
cell.box(:metal1, [mp1.column(3)[0], mn1.column(3)[0]].min, mn1.bottom, y_right, mp1.top)
cell.pin("Y", y_left, 2.61, y_right, 2.85)

# NWell tie beside MP1
logic_tie = cell.band_nwell_tie(mp1.right + 0.35)

# Row NWell ends 0.62 um past its tie (NW.e1), and comes back as a stub at the right side
band_end = logic_tie[1] + 0.62
cell.cut(:nwell, band_end, NWELL_BOTTOM, cell.width, ROW_HEIGHT)

# NWell and nBuLay strips along the VDD edge
cell.vdd_strip

# Substrate tie between the row NWell and the N pocket (NW.f1)
p_sub = [band_end + 0.62, band_end + 1.18]
cell.box(:activ, p_sub[0], NMOS_BOTTOM, p_sub[1], NMOS_BOTTOM + 1.0)
cell.box(:psd, p_sub[0] - 0.03, NMOS_BOTTOM - 0.03, p_sub[1] + 0.03, NMOS_BOTTOM + 1.03)
cell.contact_column((p_sub[0] + p_sub[1]) / 2, NMOS_BOTTOM, NMOS_BOTTOM + 1.0)
cell.box(:metal1, (p_sub[0] + p_sub[1]) / 2 - 0.08, 0, (p_sub[0] + p_sub[1]) / 2 + 0.08, NMOS_BOTTOM + 0.5)

# N pocket: its own NWell at N, 1.8 um from the row NWell (NW.b1) and 2.2 um from the nBuLay strip (NBL.d)
n_left = band_end + 1.8
n_bottom = POCKET_VSS_INSET
n_top = ROW_HEIGHT - N_POCKET_VDD_INSET
n_activ_top = n_top - 0.62
mp34 = cell.device("pmosHV", n_left + 0.62, n_activ_top - 2.0, 4.0, PMOS_LENGTH, 2)
mcn = cell.device("pmosHV", mp34.right + 0.30, n_activ_top - CN_WIDTH, CN_WIDTH, CN_LENGTH, 1)
n_tie = [mcn.right + 0.21, mcn.right + 0.57]
n_right = n_tie[1] + 0.62
cell.box(:nwell, n_left, n_bottom, n_right, n_top)
cell.box(:psd, mp34.x - 0.18, mcn.bottom - 0.40, mcn.right + 0.18, NWELL_BOTTOM)

# N tie, with the pSD band opened round it (pSD.d1)
cell.cut(:psd, mcn.right + 0.18, NWELL_BOTTOM, n_tie[1] + 0.05, n_activ_top + 0.05)
cell.box(:activ, n_tie[0], mcn.bottom, n_tie[1], n_activ_top)
n_tie_x = (n_tie[0] + n_tie[1]) / 2
cell.contact_column(n_tie_x, mcn.bottom, n_activ_top)

# MP4 from VDD to N, gate NN, contacted above
cell.box(:metal1, mp34.column(0)[0], mp34.top, mp34.column(0)[1], ROW_HEIGHT)
nn_gate_x = mp34.gate_centre(0)
nn_pad_y = mp34.top + 0.30
cell.box(:gatpoly, mp34.gate(0)[0], mp34.top, mp34.gate(0)[1], nn_pad_y + 0.15)
cell.poly_contact(nn_gate_x, nn_pad_y, 0.26, 0.24)
cell.box(:metal1, nn_gate_x - 0.13, nn_pad_y - 0.10, mp34.column(2)[1], nn_pad_y + 0.14)

# NN from MP3's drain. Move its via 0.10 um right, clear of MP3's gate contact (M1.b).
nn_via_x = (mp34.column(2)[0] + mp34.column(2)[1]) / 2 + 0.10
cell.box(:metal1, mp34.column(2)[0], mp34.bottom, mp34.column(2)[1], nn_pad_y + 0.14)
cell.via(nn_via_x, NN_Y)

# MP3 from N to NN, gate A, contacted below
a_gate_x = mp34.gate_centre(1)
a_pad_y = mp34.bottom - 0.22
cell.box(:gatpoly, mp34.gate(1)[0], a_pad_y - 0.15, mp34.gate(1)[1], mp34.bottom)
cell.poly_contact(a_gate_x, a_pad_y, 0.29, 0.30)
cell.box(:metal1, a_gate_x - 0.145, a_pad_y - 0.15, a_gate_x + 0.145, A_Y + 0.145)
cell.via(a_gate_x, A_Y)

# N joins MP3, MP4, C_N and the tie below the devices
n_wire = [0.60, 0.84]
[mp34.column(1), mcn.column(0), mcn.column(1)].each { |left, right| cell.box(:metal1, left, n_wire[0], right, mcn.top) }
cell.box(:metal1, n_tie_x - 0.08, n_wire[0], n_tie_x + 0.08, mcn.bottom + 0.5)
cell.box(:metal1, mp34.column(1)[0], n_wire[0], n_tie_x + 0.08, n_wire[1])

# C_N gate on INB
cn_gate_x = mcn.gate_centre(0)
cell.box(:gatpoly, cn_gate_x - 0.15, mcn.top, cn_gate_x + 0.15, INB_Y + 0.15)
cell.poly_contact(cn_gate_x, INB_Y, 0.29, 0.29)
cell.via(cn_gate_x, INB_Y)

# P pocket: the kit's isolbox, an isolated p-well at P in an NWell ring at VDD. The
# ring's upper side lies on the VDD edge, inside the NWell and nBuLay strips.
p_left = n_right + 1.80
p_bottom = POCKET_VSS_INSET
p_top = ROW_HEIGHT
p_activ_bottom = p_bottom + 1.05 + 0.62
p_activ_top = p_top - 1.05 - 0.62
mcp = cell.device("nmosHV", p_left + 1.67, p_activ_bottom, CP_WIDTH, CP_LENGTH, 1)
mn34 = cell.device("nmosHV", mcp.right + 0.21, p_activ_top - 2.0, 4.0, NMOS_LENGTH, 2)
p_right = mn34.right + 0.62 + 1.05
iso_length = (p_right - p_left).round(3)
iso_width = (p_top - p_bottom).round(3)
cell.place_pcell("isolbox", { "l" => format("%.3fu", iso_length), "w" => format("%.3fu", iso_width) }, p_left + 1.05, p_bottom + 1.05)

# P tie under MN3 and MN4, with pSD of its own (pSD.c1) held 0.18 um off C_P (pSD.d)
p_tie = [p_activ_bottom, p_activ_bottom + 0.30]
cell.cut(:psd, p_left - 0.10, NWELL_BOTTOM, p_right + 0.10, p_activ_top + 0.45)
cell.box(:activ, mn34.x + 0.05, p_tie[0], mn34.right, p_tie[1])
cell.box(:psd, mn34.x + 0.02, p_tie[0] - 0.03, mn34.right + 0.03, p_tie[1] + 0.03)
p_tie_x = (mn34.column(1)[0] + mn34.column(1)[1]) / 2
cell.box(:cont, p_tie_x - 0.08, p_tie[0] + 0.07, p_tie_x + 0.08, p_tie[1] - 0.07)

# P joins C_P, the tie and MN3 with MN4 below the devices
p_wire = [1.91, 2.11]
[mcp.column(0), mcp.column(1), mn34.column(1)].each { |left, right| cell.box(:metal1, left, p_wire[0], right, p_activ_top) }
cell.box(:metal1, mcp.column(0)[0], p_wire[0], mn34.column(1)[1], p_wire[1])

# C_P gate on INB, contacted above C_P
cp_gate_x = mcp.gate_centre(0)
cp_pad_y = mcp.top + 0.22
cell.box(:gatpoly, cp_gate_x - 0.15, mcp.top, cp_gate_x + 0.15, cp_pad_y + 0.15)
cell.poly_contact(cp_gate_x, cp_pad_y, 0.29, 0.30)
cell.box(:metal1, cp_gate_x - 0.145, INB_Y - 0.165, cp_gate_x + 0.145, cp_pad_y + 0.15)
cell.via(cp_gate_x, INB_Y)

# MN3 from PP to P, gate A; MN4 from P to VSS, gate PP; both contacted below
cell.box(:metal1, mn34.column(0)[0], mn34.bottom, mn34.column(0)[1], PP_POCKET_Y)
cell.via((mn34.column(0)[0] + mn34.column(0)[1]) / 2, PP_POCKET_Y)
mn_pad_y = mn34.bottom - 0.22
[0, 1].each { |k| cell.box(:gatpoly, mn34.gate(k)[0], mn_pad_y - 0.15, mn34.gate(k)[1], mn34.bottom) }
mn3_gate_x = mn34.gate_centre(0)
cell.poly_contact(mn3_gate_x, mn_pad_y, 0.29, 0.30)
cell.box(:metal1, mn3_gate_x - 0.145, A_Y - 0.165, mn3_gate_x + 0.145, mn_pad_y + 0.15)
cell.via(mn3_gate_x, A_Y)
mn4_gate_x = mn34.gate_centre(1)
cell.poly_contact(mn4_gate_x, mn_pad_y, 0.29, 0.30)
cell.box(:metal1, mn4_gate_x - 0.145, mn_pad_y - 0.15, mn4_gate_x + 0.145, PP_POCKET_Y + 0.165)
cell.via(mn4_gate_x, PP_POCKET_Y)
cell.box(:metal1, mn34.column(2)[0], 0, mn34.column(2)[1], mn34.top)

# Row NWell band at the right side, 0.62 um from the ring (NW.b), holding the ring's tie.
# The ring carries none of its own, because NW.e1 asks 0.62 um of NWell round a tie and
# the ring is 1.05 um wide. The gap keeps the nBuLay that the kit generates under the
# band and a neighbour's 2.0 um from the ring's nBuLay (NBL.b). The band is at least
# 2.0 um wide, so that this generated nBuLay meets the nBuLay strip over 1.0 um (NBL.a).
stub_left = p_right + 0.62
cell.box(:nwell, stub_left, NWELL_BOTTOM, cell.width, ROW_HEIGHT)

# Band tie
stub_tie = cell.band_nwell_tie(stub_left + 0.62)

# Metal2 wires
cell.wire(nn_x, nn_via_x, NN_Y)
cell.wire(a_x, mn3_gate_x, A_Y)

# Lift PP past the logic, away from A: A rises as PP falls, so their coupling takes
# from the P side's boost
pp_jog_x = 5.35
cell.wire(pp_x, pp_jog_x, PP_Y)
cell.box(:metal2, pp_jog_x - 0.10, PP_Y, pp_jog_x + 0.10, PP_POCKET_Y)
cell.wire(pp_jog_x, mn4_gate_x, PP_POCKET_Y)
cell.wire(inb_x, cp_gate_x, INB_Y)

# Inner net labels on their Metal1, off any pin shape, so that an extraction that fails
# LVS still names the boosted nodes
cell.label("INB", inb_x, (pair_n.top + pair_p.bottom) / 2)
cell.label("PP", pp_x, (PP_Y + pair_p.top) / 2)
cell.label("NN", nn_x, (pair_n.bottom + NN_Y) / 2)
cell.label("P", (mcp.column(0)[0] + mcp.column(0)[1]) / 2, (p_wire[0] + p_wire[1]) / 2)
cell.label("N", (mp34.column(1)[0] + mp34.column(1)[1]) / 2, (n_wire[0] + n_wire[1]) / 2)

needed = [stub_tie[1] + 0.62, stub_left + 2.0].max
raise "bsdrv_4: the cell is #{cell.width} um wide, the band tie needs #{needed.round(3)} um" if needed > cell.width + 1e-6
puts "bsdrv_4: #{cell.width} um wide, #{(cell.width - needed).round(3)} um to spare"
puts "bsdrv_4: isolbox l=#{iso_length}u w=#{iso_width}u at (#{p_left.round(3)}, #{p_bottom})"
puts "bsdrv_4: N pocket #{(n_right - n_left).round(3)} x #{(n_top - n_bottom).round(3)} um at (#{n_left.round(3)}, #{n_bottom})"

cell.write(Pokick.output_path("bsdrv_4"))
