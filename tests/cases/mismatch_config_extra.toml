[[spec]]
name = "unknown_sigma"
figure = "bench.figure"
samples = 20
statistic = "sigma"
max = 1
