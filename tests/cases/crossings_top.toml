include = "tests/cases/crossings_inner.toml"

[[corner]]
name    = "ff_passive"
process = "ff"
vdd     = 3.6
temp    = 105
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "own_ratio"
figure = "hold.ratio_low"
max    = 1.2
