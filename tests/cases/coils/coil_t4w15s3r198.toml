# Test coil: 4 turns, 15 um wide at 3 um spacing, at the largest radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w15s3r198"
radius = 198.0
turns = 4
width = 15.0
spacing = 3.0
lead = 6.0
