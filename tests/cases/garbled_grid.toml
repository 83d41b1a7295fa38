# Grid file cut off inside an array
[A_negative]
slews = [0.01, 0.0230506,
