# Test coil: 3 turns, the widest track that fits at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t3w19p46s2r198"
radius = 198.0
turns = 3
width = 19.46
spacing = 2.0
lead = 20.0
