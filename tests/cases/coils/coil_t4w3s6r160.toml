# Test coil: 4 turns, 3 um wide at 6 um spacing, 160 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w3s6r160"
radius = 160.0
turns = 4
width = 3.0
spacing = 6.0
lead = 20.0
