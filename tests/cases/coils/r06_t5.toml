# Drawn at random within the bounds. On 22cbdfd the kit's LVS deck read the
# IND notch at LC as the winding spacing, because the notch was narrower.
[tech]
kit = "ihp-sg13g2"

[coil]
name = "r06_t5"
radius = 128.88
turns = 5
width = 2.42
spacing = 5.65
lead = 70.68
