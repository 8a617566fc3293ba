kind = "models"

[[spec]]
name = "phase_margin_core"
figure = "stability.pm_core_deg"
min = 50
unit = "deg"

[[spec]]
name = "psrr_stretch"
figure = "psrr.psrr_db"
min = 45
unit = "dB"
stretch = true
