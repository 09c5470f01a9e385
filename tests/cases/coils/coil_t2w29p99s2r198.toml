# Test coil: 2 turns, the widest track at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w29p99s2r198"
radius = 198.0
turns = 2
width = 29.99
spacing = 2.0
lead = 20.0
