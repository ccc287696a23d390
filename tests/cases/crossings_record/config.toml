# ==============================================================================
# config.toml  two benches at two crossings, for the record's tests
# ==============================================================================
kind = "models"
kit  = "ihp-sg13g2"
name = "crossings"

spec = [
  {name = "phase_margin__ss_cold_3v6",        figure = "loop.pm_deg",  min = 50, unit = "deg",               corners = ["ss_cold"], at = {vdd = 3.6}},
  {name = "settle_rise__ss_cold_3v6",         figure = "step.rise_us", max = 15, unit = "us",                corners = ["ss_cold"], at = {vdd = 3.6}},
  {name = "settle_rise_stretch__ss_cold_3v6", figure = "step.rise_us", max = 8, unit = "us", stretch = true, corners = ["ss_cold"], at = {vdd = 3.6}},
  {name = "phase_margin__ff_cold_3v0",        figure = "loop.pm_deg",  min = 50, unit = "deg",               corners = ["ff_hot"], at = {temp = [-40], vdd = 3.0}},
  {name = "settle_rise__ff_cold_3v0",         figure = "step.rise_us", max = 15, unit = "us",                corners = ["ff_hot"], at = {temp = [-40], vdd = 3.0, vddl = 1.08}},
  {name = "settle_rise_stretch__ff_cold_3v0", figure = "step.rise_us", max = 8, unit = "us", stretch = true, corners = ["ff_hot"], at = {temp = [-40], vdd = 3.0, vddl = 1.08}},
]

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vddl = 1.08}

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.6
temp    = 105
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = {vddl = 1.32}
