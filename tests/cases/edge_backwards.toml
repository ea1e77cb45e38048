# a waveform whose share falls between two points
[models]
waveform = [[0, 0], [0.3, 0.2], [0.6, 0.15], [1.3, 0.8], [2, 1]]
