# Nitride poly cut around poly contacts, a rule of the kit that its KLayout deck does not run:
# licon.15, npc encloses every licon on poly by 0.1 um.
# klayout -b -r layout/npc_enclosure.drc -rd gds=FILE prints one line a marker (a short side of a
# contact, or a contact not inside npc) and a count line.

source($gds)
poly = polygons(66, 20)
licon = polygons(66, 44)
npc = polygons(95, 20)
diff = polygons(65, 20)
tap = polygons(65, 44)

# licons on poly, away from diffusion and tap
poly_licon = licon.and(poly).not(diff).not(tap)
short = npc.enclosing(poly_licon, 0.1, euclidian)
outside = poly_licon.not(npc)
short.each { |pair| puts "licon.15 enclosure #{pair.first.bbox.center} #{pair.second.bbox.center}" }
outside.each { |shape| puts "licon.15 uncovered #{shape.bbox.center}" }
puts "licon.15 markers #{short.count + outside.count} of #{poly_licon.count} poly licons"
