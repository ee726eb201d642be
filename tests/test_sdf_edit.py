import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sdf_edit", ROOT / "scripts" / "sdf_edit.py")
sdf_edit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sdf_edit)

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sequencer")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk latch/A (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE latch)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.000:0.000:0.000))
    (IOPATH B Y (0.100:0.110:0.120) (0.050:0.060:0.070))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21oi_1")
  (INSTANCE gate)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.200:0.200:0.200) (0.100:0.100:0.100))
    (COND (A1 == 1'b0)
     (IOPATH B1 Y (0.300:0.300:0.300) (0.150:0.150:0.150)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE flop)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.220:0.220:0.220) (0.210:0.210:0.210))
    (IOPATH RESET_B Q () (0.000:0.000:0.000))
   )
  )
 )
)
"""


def arc(text, instance, pins):
    block = text.split(f"(INSTANCE {instance})")[1].split("(CELL")[0]
    return next(line.strip() for line in block.splitlines() if f"(IOPATH {pins} " in line)


def test_scale_touches_delays_and_keeps_conditions():
    text = sdf_edit.edit(SDF, scale=2.0)
    assert arc(text, "gate", "A1 Y") == "(IOPATH A1 Y (0.4000:0.4000:0.4000) (0.2000:0.2000:0.2000))"
    assert arc(text, "gate", "B1 Y") == "(IOPATH B1 Y (0.6000:0.6000:0.6000) (0.3000:0.3000:0.3000)))"
    assert text.count("(") == text.count(")")


def test_fill_zero_gives_each_edge_the_cells_largest_delay():
    text = sdf_edit.edit(SDF, fill_zero=True)
    assert arc(text, "latch", "A Y") == "(IOPATH A Y (0.1200:0.1200:0.1200) (0.0700:0.0700:0.0700))"
    assert arc(text, "flop", "RESET_B Q") == "(IOPATH RESET_B Q () (0.2100:0.2100:0.2100))"
    assert arc(text, "latch", "B Y") == "(IOPATH B Y (0.1000:0.1100:0.1200) (0.0500:0.0600:0.0700))"


def test_subset_drops_other_cells_and_the_design_block():
    text = sdf_edit.edit(SDF, instances={"gate", "flop"})
    assert "(INSTANCE gate)" in text and "(INSTANCE flop)" in text
    assert "(INSTANCE latch)" not in text and "INTERCONNECT" not in text
    with pytest.raises(sdf_edit.SdfError):
        sdf_edit.edit(SDF, instances={"gate", "missing"})


def test_only_edits_the_named_cells():
    text = sdf_edit.edit(SDF, scale=0.5, only={"gate"})
    assert arc(text, "gate", "A1 Y").startswith("(IOPATH A1 Y (0.1000:")
    assert arc(text, "flop", "CLK Q") == "(IOPATH CLK Q (0.220:0.220:0.220) (0.210:0.210:0.210))"


def test_truncated_or_empty_sdf_fails():
    with pytest.raises(sdf_edit.SdfError):
        sdf_edit.edit(SDF[: SDF.index("(INSTANCE flop)")])
    with pytest.raises(sdf_edit.SdfError):
        sdf_edit.edit("(DELAYFILE\n)\n")
