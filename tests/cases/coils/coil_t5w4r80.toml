# Test coil: 5 turns, 4 um wide, 80 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t5w4r80"
radius = 80.0
turns = 5
width = 4.0
spacing = 2.0
lead = 20.0
