# ---------------------------------------------------------------------------
# ratcol  measurement code of the ratcol SRAM macro
# ---------------------------------------------------------------------------


class MeasureError(Exception):
    """A record that cannot give the figure asked for."""
