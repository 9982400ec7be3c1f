"""Planted fault bottom_plate_order against the phase generator"""

from pathlib import Path

from code_copies import patched_source

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "bottom_plate_order.patch"


def test_patch_starts_with_its_purpose():
    head = PATCH.read_text().splitlines()[0]
    print(f"first line: {head}")
    assert head.startswith("Deliberate test bug")


def test_patch_swaps_the_falling_edges_in_a_copy(tmp_path):
    copy = tmp_path / "copy"
    patched_source(PATCH, copy)

    # Check that M1 now falls with the delayed sample and M2/M3 with sample itself
    text = (copy / "src" / "pawsizer" / "frontend.py").read_text()
    assert 'Gate("nand2", "nand_top", ("s_late", "hold_b"), "top_b")' in text
    assert 'Gate("nand2", "nand_bottom", ("s_bottom", "s"), "bottom_b")' in text
    clean = (ROOT / "src" / "pawsizer" / "frontend.py").read_text()
    assert 'Gate("nand2", "nand_top", ("s", "hold_b"), "top_b")' in clean
