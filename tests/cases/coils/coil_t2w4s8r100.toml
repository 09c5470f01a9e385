# Test coil: 2 turns, 4 um wide at 8 um spacing, 100 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w4s8r100"
radius = 100.0
turns = 2
width = 4.0
spacing = 8.0
lead = 20.0
