# encoding: utf-8

module Trpass

  # DEVICE RULES
  # Values of the SG13G2 rule deck that the drawing code needs, in um.
  RULES = {
    cont_size: 0.16,          # Cnt.a
    cont_space: 0.18,         # Cnt.b
    activ_cont_enclosure: 0.07, # Cnt.c
    poly_cont_enclosure: 0.07,  # Cnt.d
    cont_activ_to_gate: 0.11, # Cnt.f
    cont_poly_to_activ: 0.14, # Cnt.e
    metal1_width: 0.16,       # M1.a
    metal1_space: 0.18,       # M1.b
    metal1_endcap: 0.05,      # M1.c1
    metal1_area: 0.09,        # M1.d
    poly_width: 0.13,         # Gat.a
    poly_space: 0.18,         # Gat.b
    poly_endcap: 0.18,        # Gat.c
    poly_activ_space: 0.07,   # Gat.d
    activ_width: 0.15,        # Act.a
    activ_space: 0.21,        # Act.b
    psd_nmos_gate_space: 0.30, # pSD.j
    pmos_psd_enclosure: 0.18, # PCell pSD around Activ
    pmos_nwell_enclosure: 0.31, # PCell NWell around Activ
    nmos_activ_min_y: 0.48,   # tap pSD plus pSD.j
    nmos_activ_max_y: 1.44,   # NW.d 0.31 to the template NWell at 1.75
    pmos_activ_min_y: 2.06,   # template NWell plus PCell NWell enclosure
    pmos_activ_max_y: 3.30,   # pMOS region pSD less pSD.i for the gate
    side_activ_space: 0.105,  # half of Act.b, so abutting cells keep it
  }

  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0],
    metal1_pin: [8, 2], metal1_text: [8, 25], psd: [14, 0], nwell: [31, 0],
    boundary: [189, 4],
  }

  # TEMPLATE FILE
  # A flat reader for tech/template.toml: sections, numbers, strings and
  # lists of numbers, which is all that the file holds.
  def self.read_template(path)
    data = {}
    section = nil
    File.readlines(path).each do |raw|
      line = raw.sub(/#.*/, "").strip
      next if line.empty?
      if line =~ /\A\[([\w.]+)\]\z/
        section = data[$1] = {}
      elsif line =~ /\A(\w+)\s*=\s*(.+)\z/
        raise "#{path}: key outside a section: #{raw}" unless section
        section[$1] = parse_value($2, path)
      else
        raise "#{path}: unreadable line: #{raw}"
      end
    end
    data
  end

  def self.parse_value(text, path)
    case text
    when /\A"(.*)"\z/ then $1
    when /\A\[(.*)\]\z/ then $1.split(",").map { |v| Float(v.strip) }
    else Float(text)
    end
  rescue ArgumentError
    raise "#{path}: not a number: #{text}"
  end

  # CELL
  class Cell
    attr_reader :layout, :top, :name, :width, :height, :t

    def initialize(name, sites)
      root = $root || ENV["TRPASS_ROOT"] || File.expand_path("..", __dir__)
      @t = Trpass.read_template(File.join(root, "tech", "template.toml"))
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @name = name
      @top = @layout.create_cell(name)
      @width = (sites * @t["site"]["width"]).round(3)
      @height = @t["site"]["height"]
      @layers = {}
      draw_frame(sites)
    end

    def layer(key)
      @layers[key] ||= @layout.layer(*LAYERS.fetch(key))
    end

    def um(value)
      (value * 1000).round
    end

    def rect(key, x1, y1, x2, y2)
      @top.shapes(layer(key)).insert(RBA::Box.new(um(x1), um(y1), um(x2), um(y2)))
    end

    def polygon(key, points)
      pts = points.map { |x, y| RBA::Point.new(um(x), um(y)) }
      @top.shapes(layer(key)).insert(RBA::Polygon.new(pts))
    end

    # FRAME
    def draw_frame(sites)
      w = @width
      rails = @t["rails"]
      rect(:boundary, 0, 0, w, @height)

      @pins = []
      vss, vdd = rails["vss_y"], rails["vdd_y"]
      pin("VSS", [0, vss[0], w, vss[1]])
      pin("VDD", [0, vdd[0], w, vdd[1]])

      rc = @t["rail_contacts"]
      sites.to_i.times do |k|
        x = rc["x0"] + rc["pitch"] * k
        [rc["vss_y"], rc["vdd_y"]].each { |y| rect(:cont, x, y, x + rc["size"], y + rc["size"]) }
      end

      ptap = @t["ptap"]
      rect(:activ, 0, ptap["activ_y"][0], w, ptap["activ_y"][1])
      o = ptap["psd_x_overhang"]
      rect(:psd, -o, ptap["psd_y"][0], w + o, ptap["psd_y"][1])

      ntap = @t["ntap"]
      rect(:activ, 0, ntap["activ_y"][0], w, ntap["activ_y"][1])

      pr = @t["pmos_region"]
      o = pr["psd_x_overhang"]
      rect(:psd, -o, pr["psd_y"][0], w + o, pr["psd_y"][1])

      nw = @t["nwell"]
      o = nw["x_overhang"]
      rect(:nwell, -o, nw["y"][0], w + o, nw["y"][1])
    end

    # DEVICES
    # x, y is the lower left corner of the device's Activ. The PCell's source
    # contact column is at x + 0.07 and its first gate at x + 0.34.
    def nmos(x, y, w, l: 0.13, ng: 1)
      check_band(:nmos, y, w / ng)
      device("nmos", x, y, w, l, ng)
    end

    def pmos(x, y, w, l: 0.13, ng: 1)
      check_band(:pmos, y, w / ng)
      device("pmos", x, y, w, l, ng)
    end

    # A row of gates on one Activ strip, drawn from layers with the PCell's
    # rule values. Use it where the shared diffusions need contacts that are
    # not full columns, which the PCells cannot leave out. spans holds the
    # Activ length before the first gate, between gates and after the last.
    # Contacts and Metal1 are left to the cell. Returns the gate left edges.
    def strip(kind, x, y, w, spans, l: 0.13)
      check_band(kind, y, w)
      cap = RULES[:poly_endcap]
      edge = x + spans.first
      gates = spans.drop(1).map do |span|
        rect(:gatpoly, edge, y - cap, edge + l, y + w + cap)
        left = edge
        edge += l + span
        left
      end
      rect(:activ, x, y, edge, y + w)
      gates
    end

    def check_band(kind, y, w)
      raise "#{@name}: no device band for #{kind}" unless %i[nmos pmos].include?(kind)
      low, high = RULES[:"#{kind}_activ_min_y"], RULES[:"#{kind}_activ_max_y"]
      return if y >= low - 1e-6 && y + w <= high + 1e-6
      raise "#{@name}: #{kind} Activ #{y}..#{(y + w).round(3)} leaves the band #{low}..#{high}"
    end

    def device(kind, x, y, w, l, ng)
      # KLayout hands strings that are not UTF-8 to the kit's Python PCells
      # as bytes, which they refuse.
      params = { "w" => format("%.3fu", w), "l" => format("%.3fu", l), "ng" => ng.to_s }
      params.transform_values! { |v| v.dup.force_encoding("UTF-8") }
      pcell = @layout.create_cell(kind, "SG13_dev", params)
      raise "#{@name}: the SG13_dev library gave no #{kind} PCell" unless pcell

      # A PCell that fails prints its trace and leaves an empty cell.
      activ = @layout.find_layer(*LAYERS[:activ])
      if activ.nil? || pcell.bbox_per_layer(activ).empty?
        raise "#{@name}: #{kind} PCell with #{params} drew no Activ"
      end
      @top.insert(RBA::CellInstArray.new(pcell.cell_index, RBA::Trans.new(um(x), um(y))))
      pcell
    end

    # Gate contact: a poly pad with one contact and its Metal1, centred on cx, cy.
    def poly_contact(cx, cy)
      h = RULES[:cont_size] / 2
      e = RULES[:poly_cont_enclosure]
      m = RULES[:metal1_endcap]
      rect(:gatpoly, cx - h - e, cy - h - e, cx + h + e, cy + h + e)
      rect(:cont, cx - h, cy - h, cx + h, cy + h)
      rect(:metal1, cx - h - m, cy - h, cx + h + m, cy + h)
    end

    # A diffusion contact with Metal1 over it, centred on cx, cy.
    def diff_contact(cx, cy)
      h = RULES[:cont_size] / 2
      rect(:cont, cx - h, cy - h, cx + h, cy + h)
      rect(:metal1, cx - h, cy - h, cx + h, cy + h)
    end

    # PINS
    def label(text, x, y)
      @top.shapes(layer(:metal1_text)).insert(RBA::Text.new(text, RBA::Trans.new(um(x), um(y))))
    end

    # A signal pin: Metal1 drawing and pin shapes with a label at the centre
    # of the first rectangle.
    def pin(name, *rects)
      rects.each do |x1, y1, x2, y2|
        rect(:metal1, x1, y1, x2, y2)
        @pins << [x1, y1, x2, y2]
      end
      x1, y1, x2, y2 = rects.first
      label(name, (x1 + x2) / 2.0, (y1 + y2) / 2.0)
    end

    # OUTPUT
    # The PCells are flattened into the top cell, because cells of several
    # GDS files share one name space in a block and the PCell variants would
    # clash. Their own pin shapes and device labels go, so that only the
    # template's pins remain.
    def write(path = nil)
      path ||= $out || raise("#{@name}: no output path, run through trpass layout")
      @top.flatten(-1, true)
      [LAYERS[:metal1_pin], [5, 2], [63, 0]].each do |ln, dt|
        index = @layout.find_layer(ln, dt)
        @top.shapes(index).clear if index
      end
      @pins.each { |box| rect(:metal1_pin, *box) }
      opts = RBA::SaveLayoutOptions.new
      opts.format = "GDS2"
      @layout.write(path, opts)
      path
    end
  end

  def self.cell(name, sites)
    Cell.new(name, sites)
  end
end
