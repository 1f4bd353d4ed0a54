# ra_gain energy window past the end of the record

When the residue-amplifier figures moved from ngspice `meas` lines to `benches/ra_post.py`, the post script refused the energy
window. The deck integrated the supply power from t0 to t0 + 16 us, 16.25 us, but the transient stopped at 16.2 us. ngspice's
`meas ... integ` had quietly cut the window short, so the energy was averaged over 15.95 conversions' worth of charge divided
by 16.

The transient now runs to 16.3 us, and the post script fails whenever a window reaches outside the record. The energy at typ
moved from 1.1258 to 1.126 pJ.
