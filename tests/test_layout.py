# ============================================================================
# test_layout.py: physical facts of the drawn ramp integrator
# ============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

try:
    import gdstk
except ImportError as error:
    raise ImportError("test_layout.py needs gdstk (python3 -m pip install gdstk)") from error

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ramp_integrator.py"
PORTS  = ["avdd", "avss", "vbot", "isum", "out", "fb", "rst", "rst_b", "ibias"]
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def load_script():
    spec = importlib.util.spec_from_file_location("ramp_integrator_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "ramp_integrator.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(gds)], check=True, capture_output=True, timeout=60)
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["ramp_integrator"]
    return load_script(), tops[0]


def shapes(cell, layer, datatype):
    return [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == (layer, datatype)]


def test_ports_are_labelled_on_metal(drawn):
    _, cell = drawn
    found = {}
    for label in cell.labels:
        if label.layer in METALS and label.texttype == 5:
            metal = shapes(cell, label.layer, 20)
            assert any(gdstk.inside([label.origin], polygon)[0] for polygon in metal), \
                f"label {label.text} is not on {METALS[label.layer]}"
            found[label.text] = METALS[label.layer]
    assert sorted(found) == sorted(PORTS)


def test_feedback_capacitor_area(drawn):
    script, cell = drawn
    areas = sorted(polygon.area() for polygon in shapes(cell, 89, 44))
    assert len(areas) == 2
    assert areas[-1] == pytest.approx(31.47 * 31.47, rel=0.01)
    assert areas[-1] == pytest.approx(script.W_CF * script.L_CF, rel=0.01)


def test_pair_fingers(drawn):
    script, cell = drawn
    strips = [polygon for polygon in shapes(cell, 65, 20)
              if abs(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] - script.W_PAIR) < 1e-6]
    assert len(strips) == 1
    (x0, y0), (x1, y1) = strips[0].bounding_box()
    gates = []
    for polygon in shapes(cell, 66, 20):
        (a, b), (c, d) = polygon.bounding_box()
        if x0 < a and c < x1 and b <= y0 and d >= y1 and abs(c - a - script.L_PAIR) < 1e-6:
            gates.append(round(a, 3))
    # eight fingers and a dummy at each end
    assert len(set(gates)) == 10


def test_pair_wells_apart(drawn):
    _, cell = drawn
    wells = shapes(cell, 64, 20)
    assert len(wells) == 2
