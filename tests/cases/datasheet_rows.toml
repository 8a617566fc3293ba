include = "tests/cases/datasheet_rows_limits.toml"

[spice]
include = ["models.spice"]

# PROJECT ROWS

[[spec]]
name = "short_current"
figure = "short.current_ua"
max = 1000
unit = "uA"
about = "largest output current"

[[spec]]
name = "buffer_output_resistance"
figure = "buffer_out.rout_ohm"
max = 10
unit = "Ohm"
