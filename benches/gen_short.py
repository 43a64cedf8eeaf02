#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_short.py  types out benches/short.sp
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "src"))

from ratcol.short import short_deck  # noqa: E402


def main():
    (HERE / "short.sp").write_text(short_deck())


if __name__ == "__main__":
    main()
