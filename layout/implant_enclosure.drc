# Implant enclosure of diffusion and tap, the kit's rules psd.5a/psd.5b and nsd.5a/nsd.5b: psdm (nsdm)
# encloses every p+ (n+) diffusion or tap by at least 0.125 um, except at a butting edge, where p+ and
# n+ active meet. The kit's KLayout deck in libs.tech/klayout/drc has no such rule, so this deck checks
# it on its own. Diffusion (the rules' a part) and tap (their b part) are reported together, as psd.5a
# and nsd.5a. It flags active covered by neither implant too, since such an edge has no enclosure.
#
#   klayout -b -r layout/implant_enclosure.drc -rd input=CELL.gds -rd top_cell=CELL [-rd report=FILE]
#
# It prints every marker's place (in the top cell's um) and ends with an error when there is one, so
# the run's status is the verdict.

raise "implant_enclosure: give -rd input=GDS and -rd top_cell=NAME" unless $input && $top_cell
source($input, $top_cell)
report("implant enclosure", $report) if $report
flat

RULE = 0.125
diff = input(65, 20)
tap = input(65, 44)
nsdm = input(93, 44)
psdm = input(94, 20)

active = diff + tap
p_active = active & psdm
n_active = active & nsdm
# A butting edge is one that p+ and n+ active share; it needs no enclosure.
p_edges = p_active.edges - n_active.edges
n_edges = n_active.edges - p_active.edges

checks = [
  ["psd.5a", psdm.edges.enclosing(p_edges, RULE, euclidian), "min. enclosure of diffusion or tap by psdm: 0.125 um"],
  ["nsd.5a", nsdm.edges.enclosing(n_edges, RULE, euclidian), "min. enclosure of diffusion or tap by nsdm: 0.125 um"],
  ["implant", active - psdm - nsdm, "diffusion or tap with neither psdm nor nsdm"],
]

total = 0
checks.each do |name, found, text|
  found.output(name, text) if $report
  places = found.data.each.map { |shape| shape.bbox.center }
  total += places.size
  shown = places.first(5).map { |p| "(%.3f, %.3f)" % [p.x * dbu, p.y * dbu] }.join(", ")
  puts "#{$top_cell} #{name}: #{places.size}#{places.empty? ? '' : ' at ' + shown}"
end
puts "#{$top_cell} implant enclosure: #{total} markers"
raise "implant enclosure: #{total} markers in #{$top_cell}" if total > 0
