import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_schematic_is_the_generated_one():
    spec = importlib.util.spec_from_file_location("dco_dac_generator", ROOT / "xschem" / "dco_dac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "xschem" / "dco_dac.sch").read_text() == generator.build()
