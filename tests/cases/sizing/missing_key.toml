# Sizing bench case without load_pf

# obmove size reads this file. The variables follow Process Variation Aware
# D-Flip-Flop Design using Regression Analysis, Section II-B: a series stack
# is one path, and the PMOS stands for the transmission gate.
cell = "obm_hv__tgff_1"
schematic = "cells/hv/obm_hv__tgff_1.spice"
clock = "CLK"
data = "D"
output = "Q"

# Drive D and CLK with ramps of the slew of a Liberty index point, and load Q
# with a Liberty index point near four D pins of tgff_1
slew_ns = 0.5

# Draw 40 dies a session from the first seed, and one more seed a session after it
dies = 40
seed = 11

# Pull-up and pull-down paths, by the paper's id, with their devices in the schematic
[variables]
mn1 = ["mn1a", "mn1b"]
mp1 = ["mp1a", "mp1b"]
mn2 = ["mn2"]
mp2 = ["mp2"]
mn3 = ["mn3a", "mn3b"]
mp3 = ["mp3a", "mp3b"]
mp4 = ["mp4"]
mn5 = ["mn5"]
mp5 = ["mp5"]
mn6 = ["mn6a", "mn6b"]
mp6 = ["mp6a", "mp6b"]
mn7 = ["mn7"]
mp7 = ["mp7"]
mn8 = ["mn8"]
mp8 = ["mp8"]
mn9 = ["mn9"]
mp9 = ["mp9"]

# Devices that no variable holds, with the reason
[left_out]
mn4 = "mp4 stands for the transmission gate of mn4 and mp4"
