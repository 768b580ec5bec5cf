# ==============================================================================
# crossings.toml  Corners at the crossings of the ranges
# ==============================================================================
# Run outside CI with `make crossings`. The rows and benches are those of the
# amplifier; these corners are added to its own.

include = "signoff/sahna.toml"

[[corner]]
name    = "ss_fast_passives"
process = "ss"
vdd     = 1.62
temp    = 27
res     = "low"
cap     = "low"
params  = {nf_limit_db = 5.5}

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.62
temp    = 125
res     = "low"
cap     = "low"
params  = {nf_limit_db = 5.5}

[[corner]]
name    = "ss_cold_fast_passives"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = {nf_limit_db = 5.5}

[[corner]]
name    = "ff_hot_slow_passives"
process = "ff"
vdd     = 1.98
temp    = 125
res     = "high"
cap     = "high"
params  = {nf_limit_db = 5.5}
