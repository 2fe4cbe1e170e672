# a tiny configuration for tests/test_datasheet.py: three corners, two rows
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
[[corner]]
name = "fast_hot"

[[spec]]
name = "psrr_1khz"
figure = "psrr.psrr_1k_db"
min = 45.0
unit = "dB"
about = "VIN to VOUT rejection at 1 kHz"

[[spec]]
name = "offset_untrimmed"
figure = "trim.offset_untrimmed_mv"
statistic = "sigma"
samples = 3
unit = "mV"
about = "spread of the offset at code 32"
