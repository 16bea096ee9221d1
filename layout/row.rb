# encoding: utf-8
# Thick-oxide row template

module Pokick

  # Row
  SITE_WIDTH = 0.48
  ROW_HEIGHT = 7.56
  TRACK_PITCH = 0.42

  # Rails: 0.28 keeps M1.b to a wire on track 1 or 17 and stays under M1.e's 0.30 threshold
  RAIL_WIDTH = 0.28

  # Device bands
  NMOS_BOTTOM = 0.34
  NWELL_BOTTOM = 2.64
  NMOS_TOP_LIMIT = NWELL_BOTTOM - 0.62
  PMOS_BOTTOM_LIMIT = NWELL_BOTTOM + 0.62
  PMOS_TOP = ROW_HEIGHT - 0.62
  PSD_BOTTOM = NWELL_BOTTOM
  ACTIV_SIDE_MARGIN = 0.11

  # Tap, with its ties' lower-left corners and sizes. The NWell tie is drawn without the
  # PCell's nBuLay, because two abutted taps would put theirs 0.92 um apart (NBL.b, 1.5 um).
  TAP_SITES = 4
  PTAP_X = 0.46
  PTAP_Y = 0.34
  PTAP_WIDTH = 1.0
  PTAP_LENGTH = 1.0
  NTAP_X = 0.70
  NTAP_Y = 4.84
  NTAP_WIDTH = 0.52
  NTAP_LENGTH = 1.5
  TAP_SPACING = 38.0

  # Insets of a well pocket of its own from the cell edges, so that flipped rows keep NW.b1.
  # A cell with pockets draws NWell and nBuLay strips along its VDD edge, because NWell or
  # generated nBuLay that ends on that edge inside a cell breaks NW.b or NBL.b against a
  # flipped copy of the cell at some site offset. The kit generates nBuLay 1.0 um inside
  # NWell, so a 1.0 um NWell strip lets a flipped band's generated nBuLay reach the edge
  # and meet the drawn strip. The N pocket keeps NBL.d to the nBuLay strip.
  POCKET_VSS_INSET = 0.9
  VDD_STRIP = 1.0
  N_POCKET_VDD_INSET = 3.2

  # Gate lengths at the thick-oxide rating
  NMOS_LENGTH = 0.60
  PMOS_LENGTH = 0.50

  # PCell geometry
  CONTACT_COLUMN = 0.30
  GATE_TO_COLUMN = 0.04

  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0],
    metal1_pin: [8, 2], metal1_label: [8, 25], psd: [14, 0], nwell: [31, 0],
    nbulay: [32, 0], thickgateox: [44, 0], boundary: [189, 4],
    via1: [19, 0], metal2: [10, 0], recog_diode: [99, 31], text: [63, 0]
  }

  # Layers that hold texts and are never merged
  TEXT_LAYERS = [:metal1_label, :text]

  # Layers a PCell may bring into a cell; markers, labels and wells are left behind
  KEPT_FROM_PCELL = {
    "nmosHV" => [:activ, :gatpoly, :cont, :metal1],
    "pmosHV" => [:activ, :gatpoly, :cont, :metal1],
    "ntap1" => [:activ, :cont, :metal1],
    "ptap1" => [:activ, :cont, :metal1, :psd],
    "isolbox" => [:nbulay, :nwell, :recog_diode, :text]
  }

  # Device placed in a cell
  class Device
    attr_reader :x, :y, :width, :finger, :length, :fingers

    def initialize(x, y, width, length, fingers)
      @x, @y, @width, @length, @fingers = x, y, width, length, fingers
      @finger = width / fingers
    end

    def pitch
      CONTACT_COLUMN + 2 * GATE_TO_COLUMN + @length
    end

    def bottom
      @y
    end

    def top
      @y + @finger
    end

    def right
      @x + @fingers * pitch + CONTACT_COLUMN
    end

    # Metal1 strip over contact column k, as [left, right]
    def column(k)
      left = @x + k * pitch + 0.07
      [left, left + 0.16]
    end

    # Gate k, as [left, right]
    def gate(k)
      left = @x + CONTACT_COLUMN + GATE_TO_COLUMN + k * pitch
      [left, left + @length]
    end

    def gate_centre(k)
      left, right = gate(k)
      (left + right) / 2
    end
  end

  # Row cell under construction
  class RowCell
    attr_reader :layout, :cell, :width, :name

    def initialize(name, sites)
      @name = name
      @width = (sites * SITE_WIDTH).round(3)
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @cell = @layout.create_cell(name)
      @layers = {}
      LAYERS.each { |key, (layer, datatype)| @layers[key] = @layout.layer(layer, datatype) }
      draw_template
    end

    def shapes(key)
      @cell.shapes(@layers.fetch(key))
    end

    def box(key, left, bottom, right, top)
      shapes(key).insert(RBA::DBox.new(left, bottom, right, top))
    end

    def label(name, x, y)
      shapes(:metal1_label).insert(RBA::DText.new(name, RBA::DTrans.new(x, y)))
    end

    # Remove a rectangle from one layer
    def cut(key, left, bottom, right, top)
      index = @layers.fetch(key)
      remaining = RBA::Region.new(@cell.begin_shapes_rec(index)) - RBA::Region.new(RBA::DBox.new(left, bottom, right, top).to_itype(@layout.dbu))
      kept = remaining.each.map(&:dup)
      @cell.shapes(index).clear
      kept.each { |polygon| @cell.shapes(index).insert(polygon) }
    end

    # Pin shape and label on one Metal1 rectangle
    def pin(name, left, bottom, right, top)
      box(:metal1, left, bottom, right, top)
      box(:metal1_pin, left, bottom, right, top)
      label(name, (left + right) / 2, (bottom + top) / 2)
    end

    # Rails, bands and outline
    def draw_template
      half = RAIL_WIDTH / 2
      box(:boundary, 0, 0, @width, ROW_HEIGHT)
      box(:thickgateox, 0, 0, @width, ROW_HEIGHT)
      box(:nwell, 0, NWELL_BOTTOM, @width, ROW_HEIGHT)
      box(:psd, 0, PSD_BOTTOM, @width, ROW_HEIGHT)
      pin("VSS", 0, -half, @width, half)
      pin("VDD", 0, ROW_HEIGHT - half, @width, ROW_HEIGHT + half)
    end

    # NWell and nBuLay strips along the VDD edge, for a cell with pockets
    def vdd_strip
      box(:nwell, 0, ROW_HEIGHT - VDD_STRIP, @width, ROW_HEIGHT)
      box(:nbulay, 0, ROW_HEIGHT - VDD_STRIP, @width, ROW_HEIGHT)
    end

    # Copy a kit PCell's kept layers into the cell at (x, y)
    def place_pcell(pcell, parameters, x, y)
      variant = @layout.create_cell(pcell, "SG13_dev", parameters)
      raise "#{@name}: the kit's PCell #{pcell} could not be made" unless variant
      raise "#{@name}: #{pcell} drew nothing" if variant.bbox.empty?
      move = RBA::DCplxTrans.new(x, y)
      KEPT_FROM_PCELL.fetch(pcell).each do |key|
        index = @layers.fetch(key)
        iterator = variant.begin_shapes_rec(index)
        until iterator.at_end?
          shape = iterator.shape
          if shape.is_box? || shape.is_polygon? || shape.is_path?
            polygon = shape.dpolygon.transformed(iterator.dtrans)
            @cell.shapes(index).insert(polygon.transformed(move))
          elsif shape.is_text? && TEXT_LAYERS.include?(key)
            @cell.shapes(index).insert(shape.dtext.transformed(iterator.dtrans).transformed(move))
          end
          iterator.next
        end
      end
      variant.delete
    end

    def device(pcell, x, y, width, length, fingers)
      parameters = { "w" => format("%.3fu", width), "l" => format("%.3fu", length), "ng" => fingers }
      place_pcell(pcell, parameters, x, y)
      Device.new(x, y, width, length, fingers)
    end

    # NMOS with its Activ on the band's lower edge
    def nmos(x, width, fingers = 1, length = NMOS_LENGTH)
      check_finger(width / fingers, NMOS_TOP_LIMIT - NMOS_BOTTOM, "NMOS")
      device("nmosHV", x, NMOS_BOTTOM, width, length, fingers)
    end

    # PMOS with its Activ on the band's upper edge
    def pmos(x, width, fingers = 1, length = PMOS_LENGTH)
      check_finger(width / fingers, PMOS_TOP - PMOS_BOTTOM_LIMIT, "PMOS")
      device("pmosHV", x, PMOS_TOP - width / fingers, width, length, fingers)
    end

    def check_finger(finger, limit, kind)
      raise "#{@name}: #{kind} finger of #{finger} um exceeds the band's #{limit.round(3)} um" if finger > limit + 1e-9
    end

    def ntap(x, y, width, length)
      place_pcell("ntap1", { "w" => format("%.3fu", width), "l" => format("%.3fu", length) }, x, y)
    end

    def ptap(x, y, width, length)
      place_pcell("ptap1", { "w" => format("%.3fu", width), "l" => format("%.3fu", length) }, x, y)
    end

    # Poly contact with its Metal1 pad, centred at (x, y)
    def poly_contact(x, y, pad_width = 0.26, pad_height = 0.44)
      box(:cont, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
      box(:gatpoly, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
      box(:metal1, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)
    end

    # Via1 with square Metal1 and Metal2 landings, centred at (x, y). The Metal2
    # landing is 0.20 um high, so that it lines up with a 0.20 um horizontal wire.
    def via(x, y)
      box(:via1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
      box(:metal1, x - 0.145, y - 0.165, x + 0.145, y + 0.165)
      box(:metal2, x - 0.145, y - 0.10, x + 0.145, y + 0.10)
    end

    # Horizontal Metal2 wire, 0.20 um wide, from one via centre to another
    def wire(left, right, y)
      box(:metal2, left - 0.145, y - 0.10, right + 0.145, y + 0.10)
    end

    # Column of contacts along a vertical Activ strip from bottom to top, with Metal1 over it
    def contact_column(x, bottom, top)
      count = ((top - bottom - 0.30) / 0.34).floor + 1
      start = (bottom + top) / 2 - (count - 1) * 0.17
      count.times { |k| box(:cont, x - 0.08, start + k * 0.34 - 0.08, x + 0.08, start + k * 0.34 + 0.08) }
      box(:metal1, x - 0.08, start - 0.13, x + 0.08, start + (count - 1) * 0.34 + 0.13)
    end

    # NWell tie 0.36 um wide across the PMOS band, with the pSD band opened round it
    # (pSD.d1) and Metal1 up to the VDD rail
    def band_nwell_tie(left)
      right = left + 0.36
      x = (left + right) / 2
      box(:activ, left, PMOS_BOTTOM_LIMIT, right, PMOS_TOP)
      cut(:psd, left - 0.03, PMOS_BOTTOM_LIMIT - 0.03, right + 0.03, PMOS_TOP + 0.03)
      contact_column(x, PMOS_BOTTOM_LIMIT, PMOS_TOP)
      box(:metal1, x - 0.08, PMOS_TOP - 0.5, x + 0.08, ROW_HEIGHT)
      [left, right]
    end

    def track(index)
      (index * TRACK_PITCH).round(3)
    end

    # Merge every layer and write the GDS
    def write(path)
      @layers.each do |key, index|
        next if TEXT_LAYERS.include?(key)
        merged = RBA::Region.new(@cell.begin_shapes_rec(index)).merged.each.map(&:dup)
        @cell.shapes(index).clear
        merged.each { |polygon| @cell.shapes(index).insert(polygon) }
      end
      @layout.each_cell_top_down.to_a.each do |index|
        @layout.delete_cell(index) unless index == @cell.cell_index
      end
      options = RBA::SaveLayoutOptions.new
      options.format = "GDS2"
      options.gds2_write_timestamps = false
      @layout.write(path, options)
    end
  end

  # Output path from `klayout -rd out=...`
  def self.output_path(name)
    path = $out
    raise "#{name}: give the output with -rd out=PATH" if path.nil? || path.empty?
    path
  end
end
