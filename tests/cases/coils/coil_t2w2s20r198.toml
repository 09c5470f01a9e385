# Test coil: 2 turns, the largest spacing over width at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w2s20r198"
radius = 198.0
turns = 2
width = 2.0
spacing = 20.0
lead = 20.0
