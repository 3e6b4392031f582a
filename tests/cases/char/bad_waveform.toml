[models]
waveform = [[0, 0], [0.5, half], [1, 1]]
