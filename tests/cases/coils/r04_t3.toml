# Drawn at random within the bounds. On 22cbdfd the kit's LVS deck read the
# IND notch at LC as the winding spacing, because the notch was narrower.
[tech]
kit = "ihp-sg13g2"

[coil]
name = "r04_t3"
radius = 181.21
turns = 3
width = 5.20
spacing = 6.17
lead = 155.25
