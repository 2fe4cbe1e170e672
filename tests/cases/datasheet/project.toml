[[spec]]
name = "trimmed"
figure = "trim.offset_trimmed_mv"
max = 1.5
samples = 3
unit = "mV"
about = "trimmed offset"
