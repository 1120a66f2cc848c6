# The kit's rule hvdifftap.23 on a drawn block: a diffusion or tap outside hvi (75/20) keeps at least 0.18 um from
# the hvi edge. The rule, its name and its value are those of the front-end section of the kit's KLayout deck
# sky130A.lydrc; the KLayout deck that signoff runs does not hold it. Any finding, a missing GDS or a block with
# no hvi drawn ends the run with an error.
#
#   klayout -b -rd input=BLOCK.gds -rd report=BLOCK.hvi.lyrdb -r layout/hvi_spacing.drc

raise "hvi_spacing: no input GDS given (-rd input=...)" unless $input
raise "hvi_spacing: no report file given (-rd report=...)" unless $report
raise "hvi_spacing: no GDS at #{$input}" unless File.exist?($input)

source($input)
report("hvdifftap.23 of #{File.basename($input)}", $report)
deep

hvi = polygons(75, 20)
difftap = polygons(65, 20) + polygons(65, 44)
raise "hvi_spacing: #{$input} has no hvi drawn, so there is nothing to measure" if hvi.is_empty?

findings = hvi.separation(difftap, 0.18, euclidian)
findings.output("hvdifftap.23", "hvdifftap.23 : min. hvi spacing to diff or tap : 0.18um")
count = findings.count
puts "#{File.basename($input)}: hvdifftap.23, #{count} finding(s)"
if count > 0
  raise "hvi_spacing: #{File.basename($input)} breaks hvdifftap.23 in #{count} place(s), listed in #{$report}"
end
