# Grid file whose group lacks its load axis
[A_negative]
slews = [0.01, 0.0230506]
