# a waveform that is no list of pairs
[models]
waveform = "kit driver"
