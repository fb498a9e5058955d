"""Raw-file reading and waveform measurements for the lpf3 testbenches."""
