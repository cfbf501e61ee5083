# Bad width entry: shrink_continued of [[width]] 1 is a string, not true or false.

# Lengths are in micrometres. Each rule names the PDK rule it stands for, as
# Magic's sky130A tech file and the KLayout deck name it.
source_template = "templates/lv272.toml"
target_template = "templates/hv407.toml"
source_prefix = "obm_lv__"
target_prefix = "obm_hv__"

# Map every Magic layer of the source to its target layer
[layers]
nwell = "nwell"
pwell = "pwell"
nmos = "mvnmos"
pmoshvt = "mvpmos"
ndiff = "mvndiff"
pdiff = "mvpdiff"
psubdiff = "mvpsubdiff"
nsubdiff = "mvnsubdiff"
ndiffc = "mvndiffc"
pdiffc = "mvpdiffc"
psubdiffcont = "mvpsubdiffcont"
nsubdiffcont = "mvnsubdiffcont"
poly = "poly"
polycont = "polycont"
locali = "locali"
viali = "viali"
metal1 = "metal1"

# Name the cells whose two halves must stay equal, with the axis in source x
[symmetric]
obm_lv__pufbit_1 = 3.91

# Name the cells whose width in sites is their function, with that count.
# Fill cells have no shapes that compaction could hold, and placement needs
# one of each width.
[fixed_sites]
obm_lv__fill_1 = 1
obm_lv__fill_2 = 2

# Move a poly contact beside a gate onto that gate's poly between the bands,
# held inside the gate's length by the poly enclosure of a contact, where that
# narrows the cell
[gate_contacts]
contact = "poly_contact"
poly = "field_poly"
wire = "li_fill"
enclosure = 0.05
rule = "licon.8"

# Map every device to its target model, with the copied-width rule
[[device]]
source_layer = "nmos"
source_model = "sky130_fd_pr__nfet_01v8"
target_layer = "mvnmos"
target_model = "sky130_fd_pr__nfet_g5v0d10v5"
band = "n"
length = 0.50
min_width = 0.42

[[device]]
source_layer = "pmoshvt"
source_model = "sky130_fd_pr__pfet_01v8_hvt"
target_layer = "mvpmos"
target_model = "sky130_fd_pr__pfet_g5v0d10v5"
band = "p"
length = 0.50
min_width = 0.42

# Name the groups of target layers that the rules below use
[groups]
gate = ["mvnmos", "mvpmos"]
diffusion = ["mvndiff", "mvpdiff", "mvnmos", "mvpmos", "mvndiffc", "mvpdiffc"]
source_drain = ["mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc"]
source_drain_fill = ["mvndiff", "mvpdiff"]
n_diffusion = ["mvndiff", "mvnmos", "mvndiffc"]
p_diffusion = ["mvpdiff", "mvpmos", "mvpdiffc"]
ptap = ["mvpsubdiff", "mvpsubdiffcont"]
ntap = ["mvnsubdiff", "mvnsubdiffcont"]
tap = ["mvpsubdiff", "mvpsubdiffcont", "mvnsubdiff", "mvnsubdiffcont"]
tap_fill = ["mvpsubdiff", "mvnsubdiff"]
poly = ["poly", "polycont", "mvnmos", "mvpmos"]
field_poly = ["poly", "polycont"]
poly_fill = ["poly"]
poly_contact = ["polycont"]
diffusion_contact = ["mvndiffc", "mvpdiffc"]
tap_contact = ["mvpsubdiffcont", "mvnsubdiffcont"]
licon = ["mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "polycont"]
li = ["locali", "viali"]
li_fill = ["locali"]
mcon = ["viali"]
met1 = ["metal1", "viali"]
met1_fill = ["metal1"]

# Name the layers that connect in each Magic plane, so that the compaction
# keeps the order of the edges of shapes that touch or overlap in the source
[planes]
active = ["mvndiff", "mvpdiff", "mvnmos", "mvpmos", "mvndiffc", "mvpdiffc", "mvpsubdiff",
          "mvnsubdiff", "mvpsubdiffcont", "mvnsubdiffcont", "poly", "polycont"]
local = ["locali", "viali", "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "polycont"]
metal1 = ["metal1", "viali"]

# Minimum width in x of a shape that no shape of its group continues in x.
# A diffusion piece that a neighbour continues over its whole height takes
# only the width that its contact, spacing, enclosure and overhang arcs need.
[[width]]
group = "diffusion"
value = 0.29
rule = "diff/tap.14"
shrink_continued = "yes"

[[width]]
group = "tap_fill"
value = 0.15
rule = "diff/tap.1"

[[width]]
group = "poly_fill"
value = 0.15
rule = "poly.1a"

[[width]]
group = "li_fill"
value = 0.17
area = 0.0561
rule = "li.1, li.6"

[[width]]
group = "met1_fill"
value = 0.14
area = 0.083
rule = "m1.1, m1.6"

# Exact width in x of contacts; gates take the device length
[[exact]]
group = "licon"
value = 0.17
rule = "licon.1"

[[exact]]
group = "mcon"
value = 0.17
rule = "ct.1"

# Minimum spacing between shapes of two groups that face each other in y
[[spacing]]
groups = ["poly", "poly"]
value = 0.21
rule = "poly.2"

[[spacing]]
groups = ["diffusion", "diffusion"]
value = 0.30
rule = "diff/tap.15a"

[[spacing]]
groups = ["diffusion", "tap"]
value = 0.27
rule = "diff/tap.3"

[[spacing]]
groups = ["tap", "tap"]
value = 0.27
rule = "diff/tap.3"

[[spacing]]
groups = ["n_diffusion", "ptap"]
value = 0.37
rule = "diff/tap.15b"

[[spacing]]
groups = ["p_diffusion", "ptap"]
value = 0.76
rule = "diff/tap.20"

[[spacing]]
groups = ["ntap", "ptap"]
value = 0.76
rule = "diff/tap.20"

[[spacing]]
groups = ["field_poly", "source_drain"]
value = 0.075
rule = "poly.4"

[[spacing]]
groups = ["field_poly", "tap"]
value = 0.055
rule = "poly.5"

[[spacing]]
groups = ["poly_contact", "diffusion"]
value = 0.19
rule = "licon.14"

[[spacing]]
groups = ["poly_contact", "p_diffusion"]
value = 0.235
rule = "licon.9 + psdm.5a"

[[spacing]]
groups = ["diffusion_contact", "gate"]
value = 0.055
rule = "licon.11"

[[spacing]]
groups = ["licon", "licon"]
value = 0.17
rule = "licon.2"

[[spacing]]
groups = ["li", "li"]
value = 0.17
rule = "li.3"

[[spacing]]
groups = ["mcon", "mcon"]
value = 0.19
rule = "ct.2"

[[spacing]]
groups = ["met1", "met1"]
value = 0.14
rule = "m1.2"

# Least enclosure in x of a contact by the shape it sits in. Where the rule
# asks for more in one direction only, the source's enclosure on that side is
# kept up to source_up_to, and y, which the re-stretch never shrinks, holds
# the rest.
[[enclosure]]
outer = "source_drain_fill"
inner = "diffusion_contact"
value = 0.04
source_up_to = 0.06
rule = "licon.5a, licon.5c"

[[enclosure]]
outer = "tap_fill"
inner = "tap_contact"
value = 0.0
source_up_to = 0.12
rule = "licon.7"

[[enclosure]]
outer = "poly_fill"
inner = "poly_contact"
value = 0.05
source_up_to = 0.08
rule = "licon.8, licon.8a"

[[enclosure]]
outer = "li_fill"
inner = "licon"
value = 0.0
source_up_to = 0.08
rule = "li.5"

[[enclosure]]
outer = "li_fill"
inner = "mcon"
value = 0.0
rule = "ct.4"

[[enclosure]]
outer = "met1_fill"
inner = "mcon"
value = 0.03
source_up_to = 0.06
rule = "m1.4, m1.5"

# Least extension in x of source and drain diffusion beyond a gate
[[overhang]]
outer = "source_drain"
gate = "gate"
value = 0.25
rule = "poly.7"

# Least distance from the cell sides. A value of "template" takes the
# keep-out of that name from the target template.
[[keepout]]
group = "diffusion"
value = "template"
name = "diffusion"

[[keepout]]
group = "ptap"
value = "template"
name = "ptap"

# Keep an n-tap inside the n-well by diff/tap.19, since the hv407 n-well ends
# at the cell sides
[[keepout]]
group = "ntap"
value = 0.33
name = "ntap"
rule = "diff/tap.19"

[[keepout]]
group = "poly"
value = "template"
name = "poly"

[[keepout]]
group = "li"
value = "template"
name = "li"

[[keepout]]
group = "met1"
value = 0.07
name = "met1"
rule = "half of m1.2"
