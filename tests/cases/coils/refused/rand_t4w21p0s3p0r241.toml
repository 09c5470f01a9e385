# Drawn at random within the bounds of 22cbdfd, where its no-fill marking broke
# GFil.i. The radius is now past the bound, so the description is refused.
[tech]
kit = "ihp-sg13g2"

[coil]
name = "rand_t4w21p0s3p0r241"
radius = 241.0
turns = 4
width = 21.00
spacing = 3.00
lead = 6.0
