# ============================================================================
# case.limits.toml  limits of the datasheet test case
# ============================================================================
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 125
cap     = "wcs"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = -40
cap     = "bcs"

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 40
unit   = "dB"
about  = "open-loop gain"

[[spec]]
name   = "delay"
figure = "amp.delay_ns"
max    = 10
unit   = "ns"
at     = {edge = [1, -1]}

[[spec]]
name   = "floor"
figure = "amp.floor_uv"
max    = 5
unit   = "uV"
about  = "output noise floor"
