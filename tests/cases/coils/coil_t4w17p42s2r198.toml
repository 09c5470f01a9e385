# Test coil: 4 turns, the widest track that fits at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w17p42s2r198"
radius = 198.0
turns = 4
width = 17.42
spacing = 2.0
lead = 20.0
