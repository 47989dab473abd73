kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "sf"
process = "sf"
vdd = 1.08
temp = -40

[[corner]]
name = "fs"
process = "fs"
vdd = 1.08
temp = 125

[[cell]]
name = "replica_core"
layout = "build/layout/replica_core.gds"

[[spec]]
name = "bl_differential"
figure = "sense.dv_mv"
min = 60

[[spec]]
name = "bl_differential_floor"
figure = "sense.dv_mv"
min = 100

[[spec]]
name = "bl_differential_ceiling"
figure = "sense.dv_of_supply"
max = 0.65

[[goal]]
figure = "sae_sigma_ratio"
max = 0.8
