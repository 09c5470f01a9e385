# Test coil: 2 turns, 30 um wide, refused. At 30 um the kit's deck flags
# Slt.c on TopMetal1 and TopMetal2, so the widest track is one step narrower.
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w30s2r198"
radius = 198.0
turns = 2
width = 30.0
spacing = 2.0
lead = 20.0
