# Test coil: 3 turns, 10 um wide, 120 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t3w10r120"
radius = 120.0
turns = 3
width = 10.0
spacing = 2.0
lead = 20.0
