# report categories, one a check
CATEGORIES = {
  "closed" => "the substrate-contact ring is a closed loop with a hole",
  "contacted" => "successive ring contacts are at most the pitch apart along the ring, each on the ring's p+ Activ and under Metal1",
  "joined" => "the ring is joined to a label VSS and to no other label",
  "encloses" => "every gate, resistor body and MIM lies in the hole of a ring that passes the other checks",
}

# drawn layers as (layer, datatype), named as in the kit module
LAYERS = {
  "Activ" => [1, 0],
  "GatPoly" => [5, 0],
  "Cont" => [6, 0],
  "Metal1" => [8, 0],
  "pSD" => [14, 0],
  "Via1" => [19, 0],
  "Metal2" => [10, 0],
  "Via2" => [29, 0],
  "Metal3" => [30, 0],
  "NWell" => [31, 0],
  "MIM" => [36, 0],
  "Via3" => [49, 0],
  "Metal4" => [50, 0],
  "Via4" => [66, 0],
  "Metal5" => [67, 0],
  "PolyRes" => [128, 0],
}

# pin and text layers that may carry a net label, by metal
LABELS = {
  "Metal1" => [[8, 2], [8, 25]],
  "Metal2" => [[10, 2], [10, 25]],
  "Metal3" => [[30, 2], [30, 25]],
  "Metal4" => [[50, 2], [50, 25]],
  "Metal5" => [[67, 2], [67, 25]],
}

# A gap narrower than twice this is bridged to find rings that are open by a
# sliver. The kit's Activ space (Act.b, 0.21 um) is wider, so a clean layout
# is unchanged by the bridging.
BRIDGE_UM = 0.1

# arguments
{ "input" => $input, "report" => $report, "pitch" => $pitch }.each do |name, value|
  (value.is_a?(String) && !value.empty?) or raise "guard_ring: missing -rd #{name}="
end
pitch_um = begin
  Float($pitch)
rescue ArgumentError
  raise "guard_ring: pitch #{$pitch.inspect} is not a number"
end
pitch_um > 0 or raise "guard_ring: pitch must be positive, got #{$pitch}"

# layout and cell
if $cell && !$cell.empty?
  source($input, $cell)
else
  source($input)
end
layout = source.layout
cell = source.cell_obj
dbu = layout.dbu
pitch = pitch_um / dbu

# drawn layers, flat
drawn = {}
LAYERS.each { |name, (layer, datatype)| drawn[name] = input(layer, datatype) }
activ = drawn["Activ"]
gatpoly = drawn["GatPoly"]
cont = drawn["Cont"]
metal1 = drawn["Metal1"]

# substrate contact and its rings
substrate = (activ & drawn["pSD"]) - drawn["NWell"] - gatpoly
substrate_polygons = substrate.data.merged.each.to_a
rings = substrate_polygons.select { |polygon| polygon.holes > 0 }

# report database
rdb = RBA::ReportDatabase.new("guard_ring")
rdb.original_file = $input
rdb.top_cell_name = cell.name
rdb_cell = rdb.create_cell(cell.name)
categories = {}
CATEGORIES.each do |name, description|
  category = rdb.create_category(name)
  category.description = description
  categories[name] = category
end
mark = lambda do |check, shape, message|
  item = rdb.create_item(rdb_cell.rdb_id, categories[check].rdb_id)
  item.add_value(shape.to_dtype(dbu))
  item.add_value(message)
end
um = lambda { |value| format("%.3f", value * dbu) }
at = lambda { |x, y| "(#{um.call(x)}, #{um.call(y)})" }

# 1. closed
failed = {}
bridge = (BRIDGE_UM / dbu).round
bridged = substrate.data.merged.sized(bridge).sized(-bridge)
bridged_holes = RBA::Region.new
bridged.each { |polygon| polygon.holes.times { |i| bridged_holes.insert(RBA::Polygon.new(polygon.each_point_hole(i).to_a)) } }
ring_holes = RBA::Region.new
rings.each { |polygon| polygon.holes.times { |i| ring_holes.insert(RBA::Polygon.new(polygon.each_point_hole(i).to_a)) } }
open_holes = bridged_holes.not_inside(ring_holes)
gaps = (bridged - substrate.data).interacting(open_holes.sized(1))
gaps.each { |gap| mark.call("closed", gap, "gap in a substrate-contact ring") }
if !open_holes.is_empty? && gaps.is_empty?
  open_holes.each { |hole| mark.call("closed", hole, "substrate-contact ring open next to this hole") }
end
if rings.empty? && open_holes.is_empty?
  mark.call("closed", RBA::Polygon.new(cell.bbox), "no closed ring of substrate contact in cell #{cell.name}")
end
rings.each_with_index do |ring, index|
  failed[index] = true unless gaps.interacting(RBA::Region.new(ring)).is_empty?
end

# 2. contacted
contacts = cont.data.merged
metal1_region = metal1.data.merged

centre_line = lambda do |ring|
  hull = RBA::Polygon.new(ring.each_point_hull.to_a)
  hole = RBA::Polygon.new(ring.each_point_hole(0).to_a)
  width = 2.0 * ring.area / (hull.perimeter + hole.perimeter)
  [hole.sized((width / 2).round).each_point_hull.to_a, width]
end

arc_position = lambda do |points, x, y|
  best = nil
  travelled = 0.0
  points.each_with_index do |start, index|
    stop = points[(index + 1) % points.size]
    dx = (stop.x - start.x).to_f
    dy = (stop.y - start.y).to_f
    length = Math.sqrt(dx * dx + dy * dy)
    t = length > 0 ? ((x - start.x) * dx + (y - start.y) * dy) / (length * length) : 0.0
    t = [[t, 0.0].max, 1.0].min
    distance = Math.hypot(start.x + t * dx - x, start.y + t * dy - y)
    best = [distance, travelled + t * length] if best.nil? || distance < best[0]
    travelled += length
  end
  [best[1], travelled]
end

point_at = lambda do |points, position|
  travelled = 0.0
  points.each_with_index do |start, index|
    stop = points[(index + 1) % points.size]
    length = start.distance(stop)
    if position <= travelled + length || index == points.size - 1
      t = length > 0 ? [(position - travelled) / length, 1.0].min : 0.0
      return RBA::DPoint.new(start.x + t * (stop.x - start.x), start.y + t * (stop.y - start.y))
    end
    travelled += length
  end
end

stretch_marker = lambda do |points, perimeter, from, to, width|
  path = [point_at.call(points, from)]
  travelled = 0.0
  corners = []
  points.each_with_index do |start, index|
    corners << [travelled, start]
    travelled += start.distance(points[(index + 1) % points.size])
  end
  (corners + corners.map { |position, point| [position + perimeter, point] }).each do |position, point|
    path << RBA::DPoint.new(point.x, point.y) if position > from && position < to
  end
  path << point_at.call(points, to > perimeter ? to - perimeter : to)
  RBA::DPath.new(path, width).polygon.to_itype(1)
end

# Lengths are in database units, so this only absorbs rounding of the
# projections and never admits a stretch one grid step too long.
tolerance = 1e-3
rings.each_with_index do |ring, ring_index|
  ring_region = RBA::Region.new(ring)
  if ring.holes > 1
    mark.call("contacted", ring, "ring with #{ring.holes} holes has no single path to measure along")
    failed[ring_index] = true
    next
  end

  # contacts of this ring
  touching = contacts.overlapping(ring_region)
  off_ring = touching.not_inside(ring_region)
  uncovered = touching.inside(ring_region).not_inside(metal1_region)
  off_ring.each { |contact| mark.call("contacted", contact, "contact not wholly on the ring's p+ Activ") }
  uncovered.each { |contact| mark.call("contacted", contact, "ring contact not covered by Metal1") }
  failed[ring_index] = true if off_ring.count + uncovered.count > 0
  counted = touching.inside(ring_region).inside(metal1_region)

  # stretches along the centre line
  points, width = centre_line.call(ring)
  perimeter = nil
  positions = counted.each.map do |contact|
    centre = contact.bbox.center
    position, perimeter = arc_position.call(points, centre.x, centre.y)
    [position, centre]
  end.sort_by(&:first)
  if positions.empty?
    mark.call("contacted", ring, "ring without a contact")
    failed[ring_index] = true
    next
  end
  positions.each_with_index do |(position, centre), index|
    following, following_centre = positions[(index + 1) % positions.size]
    following += perimeter if index == positions.size - 1
    stretch = following - position
    next if stretch <= pitch + tolerance
    marker = stretch_marker.call(points, perimeter, position, following, width)
    mark.call("contacted", marker,
              "#{um.call(stretch)} um along the ring between contacts at #{at.call(centre.x, centre.y)} " \
              "and #{at.call(following_centre.x, following_centre.y)}, more than #{format('%.3f', pitch_um)} um")
    failed[ring_index] = true
  end
end

# 3. joined
# A resistor body is no joint, so its poly is left out of the conductors.
conductors = {
  "diffusion" => activ - gatpoly,
  "poly" => gatpoly - drawn["PolyRes"],
}
connect(conductors["diffusion"], cont)
connect(conductors["poly"], cont)
connect(cont, metal1)
connect(metal1, drawn["Via1"])
connect(drawn["Via1"], drawn["Metal2"])
connect(drawn["Metal2"], drawn["Via2"])
connect(drawn["Via2"], drawn["Metal3"])
connect(drawn["Metal3"], drawn["Via3"])
connect(drawn["Via3"], drawn["Metal4"])
connect(drawn["Metal4"], drawn["Via4"])
connect(drawn["Via4"], drawn["Metal5"])
label_layers = {}
LABELS.each do |metal, pairs|
  label_layers[metal] = pairs.map { |layer, datatype| labels(layer, datatype) }
  label_layers[metal].each { |texts| connect(drawn[metal], texts) }
end
netlist
l2n = l2n_data

# label texts by net
names = Hash.new { |hash, key| hash[key] = [] }
label_layers.each do |metal, text_layers|
  text_layers.each do |texts|
    texts.data.each do |text|
      net = l2n.probe_net(drawn[metal].data, text.bbox.center)
      names[net.cluster_id] << text.string if net
    end
  end
end

# net of each ring
rings.each_with_index do |ring, ring_index|
  piece = ring.decompose_trapezoids.first
  points = piece.each_point.to_a
  inside = RBA::Point.new(points.sum(&:x) / points.size, points.sum(&:y) / points.size)
  net = l2n.probe_net(conductors["diffusion"].data, inside)
  raise "guard_ring: no net found for the ring at #{at.call(inside.x, inside.y)}" unless net
  found = names[net.cluster_id].uniq.sort
  next if found == ["VSS"]
  message = found.empty? ? "ring on no labelled net" : "ring on a net labelled #{found.join(', ')}"
  mark.call("joined", ring, message)
  failed[ring_index] = true
end

# 4. encloses
devices = {
  "gate" => (gatpoly & activ).data.merged,
  "resistor body" => drawn["PolyRes"].data.merged,
  "MIM" => drawn["MIM"].data.merged,
}
holes = RBA::Region.new
rings.each_with_index do |ring, ring_index|
  next if failed[ring_index]
  ring.holes.times { |i| holes.insert(RBA::Polygon.new(ring.each_point_hole(i).to_a)) }
end
if devices.values.all?(&:is_empty?)
  mark.call("encloses", RBA::Polygon.new(cell.bbox), "no gate, resistor body or MIM in cell #{cell.name}")
end
devices.each do |kind, region|
  region.not_inside(holes).each do |device|
    mark.call("encloses", device, "#{kind} outside the hole of every passing ring")
  end
end

rdb.save($report)
