kind = "models"

[[spec]]
name = "noise"
about = "Zero-code output noise"
figure = "noise.vout_uvrms"
max = 11

[[spec]]
name = "thdn"
about = "THD+N (model)"
figure = "model.thdn_db"
max = -90
