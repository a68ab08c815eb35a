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

  # DEVICE GEOMETRY
  # Contact column centres from left to right and gate left edges, in um in
  # the cell's coordinates.
  Device = Struct.new(:columns, :gates, :length) do
    def gate_right(index)
      (gates[index] + length).round(3)
    end
  end

  # CELL
  class Cell
    attr_reader :layout, :top, :name, :width, :height, :template

    def initialize(name, sites)
      root = $root || ENV["TRPASS_ROOT"] || File.expand_path("..", __dir__)
      @template = Trpass.read_template(File.join(root, "tech", "template.toml"))
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @name = name
      @top = @layout.create_cell(name)
      @width = (sites * @template["site"]["width"]).round(3)
      @height = @template["site"]["height"]
      @layers = {}
      draw_frame(sites)
    end

    def layer_number(key)
      number = @template.fetch("layers", {})[key.to_s]
      raise "#{@name}: tech/template.toml gives no layer #{key}" unless number
      unless number.size == 2 && number.all? { |n| n >= 0 && n == n.round }
        raise "#{@name}: layer #{key} in tech/template.toml is not [layer, datatype]: #{number}"
      end
      number.map(&:to_i)
    end

    def layer(key)
      @layers[key] ||= @layout.layer(*layer_number(key))
    end

    def um(value)
      (value * 1000).round
    end

    def rect(key, x1, y1, x2, y2)
      @top.shapes(layer(key)).insert(RBA::Box.new(um(x1), um(y1), um(x2), um(y2)))
    end

    def polygon(key, points)
      points = points.map { |x, y| RBA::Point.new(um(x), um(y)) }
      @top.shapes(layer(key)).insert(RBA::Polygon.new(points))
    end

    # FRAME
    def draw_frame(sites)
      rails = @template["rails"]
      rect(:boundary, 0, 0, @width, @height)

      @pins = []
      vss, vdd = rails["vss_y"], rails["vdd_y"]
      pin("VSS", [0, vss[0], @width, vss[1]])
      pin("VDD", [0, vdd[0], @width, vdd[1]])

      contacts = @template["rail_contacts"]
      sites.to_i.times do |k|
        x = contacts["x0"] + contacts["pitch"] * k
        [contacts["vss_y"], contacts["vdd_y"]].each { |y| rect(:cont, x, y, x + contacts["size"], y + contacts["size"]) }
      end

      ptap = @template["ptap"]
      rect(:activ, 0, ptap["activ_y"][0], @width, ptap["activ_y"][1])
      overhang = ptap["psd_x_overhang"]
      rect(:psd, -overhang, ptap["psd_y"][0], @width + overhang, ptap["psd_y"][1])

      ntap = @template["ntap"]
      rect(:activ, 0, ntap["activ_y"][0], @width, ntap["activ_y"][1])

      pmos_region = @template["pmos_region"]
      overhang = pmos_region["psd_x_overhang"]
      rect(:psd, -overhang, pmos_region["psd_y"][0], @width + overhang, pmos_region["psd_y"][1])

      nwell = @template["nwell"]
      overhang = nwell["x_overhang"]
      rect(:nwell, -overhang, nwell["y"][0], @width + overhang, nwell["y"][1])
    end

    # DEVICES
    # x, y is the lower left corner of the device's Activ. Each returns the
    # placed device's geometry, read from the PCell it drew.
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
    # Contacts and Metal1 are left to the cell. The columns returned are the
    # places the PCell would give its contacts: the enclosure from the Activ
    # ends and the contact-to-gate space right of each gate.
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

      half = RULES[:cont_size] / 2
      first = x + RULES[:activ_cont_enclosure] + half
      columns = [first] + gates.map { |gate| gate + l + RULES[:cont_activ_to_gate] + half }
      Device.new(columns.map { |c| c.round(3) }, gates.map { |g| g.round(3) }, l)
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
      activ = @layout.find_layer(*layer_number(:activ))
      if activ.nil? || pcell.bbox_per_layer(activ).empty?
        raise "#{@name}: #{kind} PCell with #{params} drew no Activ"
      end
      @top.insert(RBA::CellInstArray.new(pcell.cell_index, RBA::Trans.new(um(x), um(y))))
      geometry(pcell, kind, x, y, l, ng)
    end

    def geometry(pcell, kind, x, y, l, ng)
      shapes = lambda do |key|
        index = @layout.find_layer(*layer_number(key))
        index ? RBA::Region.new(pcell.begin_shapes_rec(index)).merged : RBA::Region.new
      end
      gates = (shapes.call(:gatpoly) & shapes.call(:activ)).each.map { |p| p.bbox.left }.sort
      columns = shapes.call(:cont).each.map { |p| p.bbox.center.x }.uniq.sort
      unless gates.size == ng && columns.size == ng + 1
        raise "#{@name}: #{kind} PCell with #{ng} gates gave #{gates.size} gates and #{columns.size} contact columns"
      end
      Device.new(columns.map { |c| (x + c / 1000.0).round(3) }, gates.map { |g| (x + g / 1000.0).round(3) }, l)
    end

    # CONTACTS
    # One contact cut centred on cx, cy. With poly: true it also gets its
    # GatPoly pad. Metal1 is left to the cell.
    def contact(cx, cy, poly: false)
      half = RULES[:cont_size] / 2
      if poly
        pad = half + RULES[:poly_cont_enclosure]
        rect(:gatpoly, cx - pad, cy - pad, cx + pad, cy + pad)
      end
      rect(:cont, cx - half, cy - half, cx + half, cy + half)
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
      %i[metal1_pin gatpoly_pin text].each do |key|
        index = @layout.find_layer(*layer_number(key))
        @top.shapes(index).clear if index
      end
      @pins.each { |box| rect(:metal1_pin, *box) }
      options = RBA::SaveLayoutOptions.new
      options.format = "GDS2"
      @layout.write(path, options)
      path
    end
  end

  def self.cell(name, sites)
    Cell.new(name, sites)
  end
end
