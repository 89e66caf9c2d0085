# INPUTS
# A script run without its variables or with a missing layout must stop, so that no report is left to read as clean.
{ "input" => $input, "top_cell" => $top_cell, "report" => $report }.each do |name, value|
  raise "wide_metal.drc: -rd #{name}=... is missing" if value.to_s.empty?
end
raise "wide_metal.drc: no layout at #{$input}" unless File.file?($input)

source($input, $top_cell)
report("Wide-line spacing between different shapes and within one", $report)
flat
threads(1)

# RULE
# Edges on the wide part of a line are measured against every facing edge. Wide edges are checked among
# themselves once and against the other edges once, so that each violation is one marker.
def wide_space(metal, width, run, space, wide_from = metal)
  wide = wide_from.sized(-width / 2.0, square_limit).sized(width / 2.0, square_limit)
  wide_edges = metal.edges.and(wide.edges)
  other_edges = metal.edges.not(wide_edges)
  limits = projection_limits(run + 0.001, nil)
  wide_edges.space(space, projection, limits) + wide_edges.separation(other_edges, space, projection, limits)
end

# LAYERS
metal1 = polygons(8, 0)
metals = [polygons(10, 0), polygons(30, 0), polygons(50, 0), polygons(67, 0)]
topmetal2 = polygons(134, 0)
inductor = polygons(27, 0)

# CHECKS
wide_space(metal1, 0.3, 1.0, 0.22).output("M1_wide_space",
  "Metal1 space beside a line wider than 0.3 um over a run above 1 um: 0.22 um")
wide_space(metal1, 10.0, 10.0, 0.6).output("M1_wide_space_10um",
  "Metal1 space beside a line wider than 10 um over a run above 10 um: 0.6 um")
metals.map { |metal| wide_space(metal, 0.39, 1.0, 0.24) }.inject(:+).output("Mn_wide_space",
  "Metal2 to Metal5 space beside a line wider than 0.39 um over a run above 1 um: 0.24 um")
metals.map { |metal| wide_space(metal, 10.0, 10.0, 0.6) }.inject(:+).output("Mn_wide_space_10um",
  "Metal2 to Metal5 space beside a line wider than 10 um over a run above 10 um: 0.6 um")
wide_space(topmetal2, 5.0, 50.0, 5.0, topmetal2.not(inductor)).output("TM2_wide_space",
  "TopMetal2 space beside a line wider than 5 um over a run above 50 um: 5 um")
