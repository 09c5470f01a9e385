# Drawn at random within the bounds. On 22cbdfd the kit's LVS deck read the
# IND notch at LC as the winding spacing, because the notch was narrower.
[tech]
kit = "ihp-sg13g2"

[coil]
name = "r03_t3"
radius = 87.30
turns = 3
width = 2.63
spacing = 6.55
lead = 131.58
