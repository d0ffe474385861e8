"""Shared fixtures of the unit tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import nf  # noqa: E402


class Captured(Exception):
    """Raised in place of an ngspice run once its deck is written."""


@pytest.fixture
def first_deck(monkeypatch):
    """Runs a step of the noise bench with ngspice left out, and returns the first deck that it wrote."""

    def run(call):
        decks = []

        def capture(folder, stem, body, title, timeout=1500):
            decks.append(body)
            raise Captured

        monkeypatch.setattr(nf, "run_ngspice", capture)
        with pytest.raises(Captured):
            call()
        return decks[0]

    return run
