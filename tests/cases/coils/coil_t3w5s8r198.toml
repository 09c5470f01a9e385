# Test coil: 3 turns, 5 um wide at 8 um spacing, at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t3w5s8r198"
radius = 198.0
turns = 3
width = 5.0
spacing = 8.0
lead = 20.0
