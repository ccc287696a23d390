# Planted geometry for the wide-line space check: boxes in um (layer, x1, y1, x2, y2) and the
# rules that must fire, one entry per violation
[[case]]
name  = "wide_pair_too_close"
boxes = [["M2", 0.0, 0.0, 0.4, 5.0], ["M2", 0.63, 0.0, 1.03, 5.0]]
found = ["M2.e"]

[[case]]
name  = "wide_pair_at_the_rule"
boxes = [["M2", 0.0, 0.0, 0.4, 5.0], ["M2", 0.64, 0.0, 1.04, 5.0]]
found = []

[[case]]
name  = "narrow_pair"
boxes = [["M2", 0.0, 0.0, 0.3, 5.0], ["M2", 0.52, 0.0, 0.82, 5.0]]
found = []

[[case]]
name  = "wide_beside_narrow"
boxes = [["M2", 0.0, 0.0, 0.4, 5.0], ["M2", 0.63, 0.0, 0.93, 5.0]]
found = ["M2.e"]

[[case]]
name  = "run_of_one_um"
boxes = [["M2", 0.0, 0.0, 0.4, 1.0], ["M2", 0.63, 0.0, 1.03, 1.0]]
found = []

[[case]]
name  = "run_over_one_um"
boxes = [["M2", 0.0, 0.0, 0.4, 1.2], ["M2", 0.63, 0.0, 1.03, 1.2]]
found = ["M2.e"]

[[case]]
name  = "notch_between_wide_fingers"
boxes = [["M2", 0.0, 0.0, 0.4, 5.0], ["M2", 0.63, 0.0, 1.03, 5.0], ["M2", 0.0, -0.4, 1.03, 0.0]]
found = ["M2.e"]

[[case]]
name  = "metal1_at_its_own_rule"
boxes = [["M1", 0.0, 0.0, 0.4, 5.0], ["M1", 0.62, 0.0, 1.02, 5.0]]
found = []

[[case]]
name  = "metal1_too_close"
boxes = [["M1", 0.0, 0.0, 0.4, 5.0], ["M1", 0.61, 0.0, 1.01, 5.0]]
found = ["M1.e"]

[[case]]
name  = "metal5_too_close"
boxes = [["M5", 0.0, 0.0, 0.4, 5.0], ["M5", 0.63, 0.0, 1.03, 5.0]]
found = ["M5.e"]

[[case]]
name  = "line_beside_a_plate"
boxes = [["M3", 0.0, 0.0, 10.5, 12.0], ["M3", 11.0, 0.0, 11.4, 12.0]]
found = ["M3.f"]
