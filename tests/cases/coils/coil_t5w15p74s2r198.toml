# Test coil: 5 turns, the widest track that fits at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t5w15p74s2r198"
radius = 198.0
turns = 5
width = 15.74
spacing = 2.0
lead = 20.0
