import os
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "kit"
NO_KIT = "PDK_ROOT is not set: the tests read the ihp-sg13g2 kit under it"


def pdk_root_path():
    """PDK_ROOT, for module fixtures too; a test that cannot read the kit fails, never skips."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(NO_KIT, pytrace=False)
    return Path(root)


@pytest.fixture
def pdk_root():
    return pdk_root_path()


@pytest.fixture
def fake_pdk(tmp_path, pdk_root):
    """A PDK root in tmp_path with an IO LEF and rule table from tests/cases/kit, the layer map from the real kit."""
    real = pdk_root / "ihp-sg13g2"

    def make(lef="io_small.lef", rules=None):
        root = tmp_path / "pdk"
        kit = root / "ihp-sg13g2"
        lef_folder = kit / "libs.ref" / "sg13g2_io" / "lef"
        rule_folder = kit / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
        tech_folder = kit / "libs.tech" / "klayout" / "tech"
        for folder in (lef_folder, rule_folder, tech_folder):
            folder.mkdir(parents=True, exist_ok=True)

        if lef is not None:
            shutil.copy(CASES / lef, lef_folder / "sg13g2_io.lef")
        if rules is None:
            (rule_folder / "sg13g2_tech.json").symlink_to(
                real / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
        else:
            shutil.copy(CASES / rules, rule_folder / "sg13g2_tech.json")
        (tech_folder / "sg13g2.lyp").symlink_to(real / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
        return root

    return make
