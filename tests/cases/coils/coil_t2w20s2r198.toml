# Test coil: 2 turns, 20 um wide at 2 um spacing, at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w20s2r198"
radius = 198.0
turns = 2
width = 20.0
spacing = 2.0
lead = 20.0
