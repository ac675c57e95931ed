[[spec]]
name = "gain"
figure = "preamp.gain"
min = 6
unit = "V/V"
about = "Preamplifier gain"

[[bench]]
name = "ignored"

[[spec]]
name = "ripple"
figure = "sine.ladder_ripple_mv"
max = 5
unit = "mV"
about = "Ladder ripple"

[[spec]]
name = "sigma"
figure = "offset.offset_mv"
max = 6
samples = 30
statistic = "sigma"
about = "Offset sigma"

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 23
about = "SNDR"
