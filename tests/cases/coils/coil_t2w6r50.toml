# Test coil: 2 turns, 6 um wide, 50 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w6r50"
radius = 50.0
turns = 2
width = 6.0
spacing = 2.0
lead = 20.0
