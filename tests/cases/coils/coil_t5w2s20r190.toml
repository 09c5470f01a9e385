# Test coil: 5 turns, 2 um wide at the widest spacing, 190 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t5w2s20r190"
radius = 190.0
turns = 5
width = 2.0
spacing = 20.0
lead = 20.0
