[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "ratio"
figure = "hold.ratio_low"
max    = 1.5

[[spec]]
name    = "ratio_mismatch"
figure  = "hold.ratio_low"
max     = 1.5
samples = 10

[[spec]]
name   = "margin"
figure = "loop.pm_deg"
min    = 50
unit   = "deg"
