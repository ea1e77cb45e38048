# a waveform with a word for a time
[models]
waveform = [[0, 0], ["late", 0.5], [2, 1]]
