# Test coil: one step past the largest radius, refused.
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w15s3r198p01"
radius = 198.01
turns = 4
width = 15.0
spacing = 3.0
lead = 6.0
