# ==============================================================================
# range_ends.toml  Supply and temperature range ends at typical process
# ==============================================================================
# Run outside CI with `make mirror`. The rows and benches are those of the
# amplifier; these corners are added to its own.

include = "signoff/sahna.toml"

[[corner]]
name    = "tt_low_supply"
process = "tt"
vdd     = 1.62
temp    = 27
params  = {nf_limit_db = 5.5}

[[corner]]
name    = "tt_high_supply"
process = "tt"
vdd     = 1.98
temp    = 27
params  = {nf_limit_db = 5.5}

[[corner]]
name    = "tt_cold"
process = "tt"
vdd     = 1.8
temp    = -40
params  = {nf_limit_db = 5.5}

[[corner]]
name    = "tt_hot"
process = "tt"
vdd     = 1.8
temp    = 125
params  = {nf_limit_db = 5.5}
