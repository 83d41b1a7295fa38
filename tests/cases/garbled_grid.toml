# Grid file cut off inside an array
cells = ["mv_inv_wp1", "mv_inv_wp3"]
slews = [0.01, 0.0230506,
