# the pad capacitance row of signoff/deft_ring.toml, with a neighbour of another cell
[[spec]]
name = "pad_capacitance"
figure = "pad_capacitance.pad_pf"
max = 0.5
cell = "dr_input_3v3"
unit = "pF"

[[spec]]
name = "pad_capacitance"
figure = "pad_capacitance.pad_pf"
max = 0.9
cell = "dr_bidir_3v3"
unit = "pF"
