# Converter bench sine held at its offset

The first converter record gave codes that fell while the ideal codes rose, a track error of 419 LSB on a stand-in core. The deck
placed the sine with a negative delay in ngspice's SIN source to centre it on the record, and the source did not make the
waveform that the script assumed when it computed the input at each sampling instant.

The bench now sets the phase argument of SIN (in degrees) and leaves the delay at zero, and the sampled input comes from the same
expression in `benches/converter.py`. The next stand-in run tracked within 0.96 LSB.
