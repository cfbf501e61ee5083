# Cell export for obmove

# Expect mag_file, gds_file and lef_file to be set before this script runs.
drc off
gds readonly false

# Load the cell
load $mag_file
select top cell
set cell_name [cellname list self]
puts "obmove: loaded $cell_name"

# Write the layout
gds write $gds_file
puts "obmove: wrote $gds_file"

# Write the abstract
lef write $lef_file
puts "obmove: wrote $lef_file"

# Count DRC errors for the designer
drc style drc(full)
drc on
drc check
drc catchup
puts "obmove: magic drc count [drc list count total]"

puts "obmove: export done"
quit -noprompt
