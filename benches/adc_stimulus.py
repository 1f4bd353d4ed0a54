"""Timing of the whole-converter decks, shared with benches/adc_stimulus.inc."""

from pathlib import Path
import os

ROOT = Path(__file__).resolve().parent.parent
CONVERSION = 1e-6          # s, sixteen 62.5 ns slots
FIRST_EDGE = 72.5e-9       # s, slot 0 of the first conversion
CONVERSIONS = 18
FIRST_CODE = 2             # conversions before the first valid code
STEP = 1e-9                # s, largest time step and the grid of the saved waves
OSDI = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi" / name
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


def record_end():
    """End of the last conversion."""
    return FIRST_EDGE + CONVERSIONS * CONVERSION


def measured_window():
    """Start and end of the conversions whose codes count."""
    return FIRST_EDGE + FIRST_CODE * CONVERSION, record_end()


def stimulus():
    """The supplies, clock and reset of the decks, in terms of the corner's parameters."""
    return (ROOT / "benches" / "adc_stimulus.inc").read_text()
