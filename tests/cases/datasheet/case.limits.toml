# A made-up configuration for tests/test_datasheet.py: its locked part (the file's name ends in
# .limits.toml). Not a design: two corners, two rows judged, one row not measured.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 10
unit = "dB"
about = "A min row"

[[spec]]
name = "peak"
figure = "amp.peak_v"
max = 1.6
unit = "V"
about = "A max row"

[[spec]]
name = "model_err"
figure = "model.err_db"
max = 0.5
unit = "dB"
about = "A row with no figure"
