# sizing_sizes_garbled.toml    sizes file whose M1 has no length
[operating]
vin_v   = 0.3
cmem_pf = 2
cc_pf   = 0.3

[device.M1]
device     = "nfet_g5v0d10v5"
w          = 44
fingers    = 8
copies     = 1
role       = "m1"
pins       = ["VD", "GATE", "VSS", "VSS"]
current_na = 250000
