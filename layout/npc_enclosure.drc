# Nitride poly cut around poly contacts

# Read the layout and its layers
source($gds)
poly = polygons(66, 20)
licon = polygons(66, 44)
npc = polygons(95, 20)
diff = polygons(65, 20)
tap = polygons(65, 44)

# Check licon.15, npc 0.1 um past each licon on poly
# The kit's KLayout deck has no such rule. Each short side and each licon outside npc prints a marker.
poly_licon = licon.and(poly).not(diff).not(tap)
short = npc.enclosing(poly_licon, 0.1, euclidian)
outside = poly_licon.not(npc)
short.each { |pair| puts "licon.15 enclosure #{pair.first.bbox.center} #{pair.second.bbox.center}" }
outside.each { |shape| puts "licon.15 uncovered #{shape.bbox.center}" }

# Report the count for the test
puts "licon.15 markers #{short.count + outside.count} of #{poly_licon.count} poly licons"
