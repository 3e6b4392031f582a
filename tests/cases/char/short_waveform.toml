[models]
waveform = [[0, 0], [0.5, 0.5], [1, 0.9]]
