[library]
cells = ["allur_rect", "allur_pgdet"]

[[cell]]
name = "allur_rect"
layout = "build/layout/allur_rect.gds"

[[bench]]
name = "steady"
deck = "benches/steady.sp"

[[bench]]
name = "pg"
deck = "benches/pg.sp"

[[bench]]
name = "sens"
command = "python3 tools/sens.py"
cell = ["allur_rect", "allur_aux"]

[[spec]]
name = "out_8dbm"
about = "Output at -8 dBm available into 10 uA (extracted rectifier)"
figure = "steady.vload_v"
min = 1.0
unit = "V"

[[spec]]
name = "surge_thin_vgs"
about = "Largest |VGS| or |VGD| of a thin-oxide device"
figure = "steady.thin_vgs_max_v"
max = 1.65
unit = "V"

[[spec]]
name = "pg_rise"
about = "Power-good rising threshold, both ranges"
figure = "pg.rise_v"
min = 0.8
max = 1.05
unit = "V"

[[spec]]
name = "pg_rise_mc"
about = "Power-good rising threshold, mismatch"
figure = "pg.rise_v"
min = 0.8
max = 1.05
unit = "V"

[[spec]]
name = "sensitivity"
about = "Sensitivity (stretch)"
figure = "sens.sens_dbm"
max = -12
unit = "dBm"

[[spec]]
name = "model_agree"
about = "Model against the transistors"
figure = "model.err_mv"
max = 50
unit = "mV"
