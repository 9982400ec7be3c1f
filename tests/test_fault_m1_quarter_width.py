"""Planted fault m1_quarter_width against the engine's settling prediction"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from pawsizer.sizing.transient import OutsideTables

from code_copies import patched_source

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "m1_quarter_width.patch"
LIMIT_LSB = 0.5


def test_patch_starts_with_its_purpose():
    head = PATCH.read_text().splitlines()[0]
    print(f"first line: {head}")
    assert head.startswith("Deliberate test bug")


def test_patch_applies_to_a_copy_and_quarters_m1(tmp_path):
    copy = tmp_path / "copy"
    patched_source(PATCH, copy)
    text = (copy / "src" / "pawsizer" / "sizing" / "engine.py").read_text()
    assert "m1_n=max(1, sizing.counts.m1_n // 4)" in text
    assert "m1_p=max(1, sizing.counts.m1_p // 4)" in text


def predicted(models, counts, case):
    """The engine's settling error of one case at ss_cold, infinite where a node leaves the
    device tables, as the sizing's searches take it."""
    try:
        return models.settling("ss_cold", counts, [case]).error_lsb
    except OutsideTables as error:
        print(f"  {case}: {error}")
        return math.inf


@pytest.mark.parametrize("case", ["full scale", "gate peak"])
def test_quartered_m1_fails_settling_at_ss_cold(frontend12, case):
    _, _, _, sizing = frontend12
    counts = sizing.counts
    quartered = replace(counts, m1_n=max(1, counts.m1_n // 4), m1_p=max(1, counts.m1_p // 4))
    clean = predicted(sizing.models, counts, case)
    faulty = predicted(sizing.models, quartered, case)
    print(f"{case}: sized M1 {counts.m1_n} + {counts.m1_p} fingers: {clean:.4g} LSB at "
          f"ss_cold; quartered {quartered.m1_n} + {quartered.m1_p}: {faulty:.4g} LSB")
    assert clean <= LIMIT_LSB
    assert faulty > LIMIT_LSB
