# Wide-metal spacing check

require "json"

# The kit's deck takes these spaces from each line to its layer's wide lines, and a wide line's own
# copy in the layer shields the check, so a pair of lines that are both wide passes it. Run the same
# rules here with shielding off. Usage: klayout -b -r layout/wide_space.drc -rd input=FILE.GDS
source($input)
flat

# Read the rule values from the kit
deck = File.join(ENV.fetch("PDK_ROOT", "/opt/pdk"),
                 "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
values = JSON.parse(File.read(deck)).fetch("drc_rules")

# List the layers and their rule prefixes
metals = [["M1", 8, "M1"], ["M2", 10, "Mn"], ["M3", 30, "Mn"], ["M4", 50, "Mn"], ["M5", 67, "Mn"]]

# Check each rule, and name each pair once at its centre
total = 0
metals.each do |name, layer, prefix|
  metal = input(layer, 0).merged
  ["e", "f"].each do |rule|
    space = values.fetch("#{prefix}_#{rule}").to_f
    width = values.fetch("#{prefix}_#{rule}_w").to_f
    run = values.fetch("#{prefix}_#{rule}_cr").to_f
    wide = metal.sized(-width / 2).sized(width / 2)
    found = metal.sep(wide, space.um, projection_limits(run + 0.001, nil), transparent)
    boxes = found.data.each.collect { |pair| pair.bbox }.uniq.sort_by { |box| [box.center.y, box.center.x] }
    centres = boxes.collect { |box| "(%.3f, %.3f)" % [box.center.x * dbu, box.center.y * dbu] }
    line = "#{name}.#{rule}: #{centres.size}"
    line += " at " + centres.join(", ") unless centres.empty?
    puts line
    total += centres.size
  end
end

puts "wide_space: #{total} in #{$input}"
exit(total == 0 ? 0 : 1)
