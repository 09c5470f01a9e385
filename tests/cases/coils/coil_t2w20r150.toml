# Test coil: 2 turns, 20 um wide, 150 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w20r150"
radius = 150.0
turns = 2
width = 20.0
spacing = 2.0
lead = 20.0
