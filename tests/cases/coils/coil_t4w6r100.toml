# Test coil: 4 turns, 6 um wide, 100 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w6r100"
radius = 100.0
turns = 4
width = 6.0
spacing = 2.0
lead = 20.0
