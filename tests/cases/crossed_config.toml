[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 8
unit = "ns"

[[spec]]
name = "snr"
figure = "bench.snr_db"
min = 56
unit = "dB"
