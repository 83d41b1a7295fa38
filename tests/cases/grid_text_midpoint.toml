# Grid file whose midpoint is not a number
cells = ["mv_inv_wp1", "mv_inv_wp3"]
slews = [0.01, 0.0230506]

[mv_inv_wp1.A_negative]
loads    = [0.0005, 0.00133517]
midpoint = "small"

[mv_inv_wp3.A_negative]
loads    = [0.0005, 0.00133517]
midpoint = 0.5
