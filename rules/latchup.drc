# INPUTS
# A script run without its variables or with a missing layout must stop, so that no report is left to read as clean.
{ "input" => $input, "top_cell" => $top_cell, "report" => $report }.each do |name, value|
  raise "latchup.drc: -rd #{name}=... is missing" if value.to_s.empty?
end
raise "latchup.drc: no layout at #{$input}" unless File.file?($input)

source($input, $top_cell)
report("Latch-up tie distance with contacted ties", $report)
flat
threads(1)

TIE_REACH_UM = 20.0

# LAYERS
activ = polygons(1, 0)
cont = polygons(6, 0)
nsd_block = polygons(7, 21)
metal1 = polygons(8, 0)
psd = polygons(14, 0)
nwell = polygons(31, 0)
pwell_block = polygons(46, 21)
digisub = polygons(60, 0)

# WELLS AND DIFFUSIONS
# These follow the kit's deck (ihp-sg13g2.drc), so the N+ area is the one its LU.b judges.
chip = extent.sized(0.0)
digisub_gap = digisub.not(digisub.sized(-1.nm))
pwell = chip.not(pwell_block).not(nwell).not(digisub_gap)
n_plus = activ.not(psd.join(nsd_block)).and(pwell)
ptap = activ.and(psd).and(pwell)

# CONTACTED TIES
# The npn13G2 PCell draws a ring of pSD Activ with no contact. Only a ptap with a Cont under Metal1 ties the substrate.
tie_contacts = cont.and(ptap).and(metal1)
ties = ptap.interacting(tie_contacts)

# REACH
# The reach is the Minkowski sum with a 64-gon inscribed in the 20 um circle, with vertices on the axes. It is exact
# along x and y and about 0.1% short between the vertices, which errs toward a marker.
points = (0...64).map do |step|
  angle = 2 * Math::PI * step / 64
  RBA::DPoint::new(TIE_REACH_UM * Math.cos(angle), TIE_REACH_UM * Math.sin(angle))
end
disk = RBA::DPolygon::new(points).to_itype(dbu)
reach = DRC::DRCLayer::new(self, ties.data.minkowski_sum(disk).merged)

# CHECK
n_plus.not(reach).output("LU_b_contacted_tie",
  "Every part of N+ Activ in PWell within #{TIE_REACH_UM} um of a pSD tie with Cont and Metal1")
