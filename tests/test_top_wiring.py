"""The committed wiring include is the one that the macro script's extraction gives."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_include_matches_drawn_top():
    generated = ROOT / "build" / "layout" / "top_wiring.spice"
    committed = ROOT / "cells" / "top_wiring.spice"
    assert generated.exists(), "build/layout/top_wiring.spice is missing; make layout writes it"
    assert committed.read_text() == generated.read_text(), (
        "cells/top_wiring.spice differs from the drawn top's; copy build/layout/top_wiring.spice over it")
