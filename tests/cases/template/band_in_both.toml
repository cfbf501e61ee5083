# Bad: hvntm is given both as an implant band and as a marker band.

# Lengths are in micrometres, y from the cell's lower edge.
name = "lv272"
height = 2.72
voltage = 1.80

[site]
name = "unithd"
width = 0.46

[rails]
metal_layer = "met1"
metal_width = 0.48
li_layer = "li1"
li_width = 0.17
contact = "mcon"
contact_size = 0.17
contact_pitch = 0.46
contact_offset = 0.23

[tracks]
horizontal_layer = "met1"
horizontal_count = 8
horizontal_pitch = 0.34
horizontal_first = 0.17

[pins]
layer = "li1"
column_pitch = 0.46
column_offset = 0.23

[nwell]
bottom = 1.305
top = 2.91
side_overhang = 0.19

[keepout]
diffusion = 0.135
ptap = 0.135
poly = 0.105
li = 0.085

[bands]
n_bottom = 0.235
n_top = 0.885
p_bottom = 1.485
p_top = 2.485

[implants]
nsdm = [-0.19, 1.015]
psdm = [1.355, 2.91]
hvntm = [-0.19, 1.015]
npc = [0.975, 1.395]

[markers]
hvntm = [-0.19, 1.015]
hvtp = [1.25, 2.72]
hvi = [-0.19, 2.91]

[taps]
ptap_bottom = 0.315
ntap_top = 2.405
max_spacing = 14.0
