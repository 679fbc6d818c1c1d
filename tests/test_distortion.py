# ==============================================================================
# test_distortion.py  Tests of the distortion budget's measurements
# ==============================================================================

import cmath
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import distortion  # noqa: E402
from spice_run import BenchError  # noqa: E402

ARRAY = """\
.subckt gm_array gp1 gn1 dp1 dn1 gp2 gn2 dp2 dn2 gp3 gn3 dp3 dn3 gp4 gn4 dp4 dn4 gp5 gn5 dp5 dn5 vss
xp1 dp1 gp1 vss vss sg13_hv_nmos w=10u l=4u ng=2
xn1 dn1 gn1 vss vss sg13_hv_nmos w=10u l=4u ng=2
xp2 dp2 gp2 vss vss sg13_hv_nmos w=10u l=4u ng=2
xn2 dn2 gn2 vss vss sg13_hv_nmos w=10u l=4u ng=2
xp3 dp3 gp3 vss vss sg13_hv_nmos w=10u l=4u ng=2
xn3 dn3 gn3 vss vss sg13_hv_nmos w=10u l=4u ng=2
xp4 dp4 gp4 vss vss sg13_hv_nmos w=10u l=4u ng=2
xn4 dn4 gn4 vss vss sg13_hv_nmos w=10u l=4u ng=2
xp5 dp5 gp5 vss vss sg13_hv_nmos w=10u l=4u ng=2
xn5 dn5 gn5 vss vss sg13_hv_nmos w=10u l=4u ng=2
xdum vss vss vss vss sg13_hv_nmos w=10u l=4u ng=2
.ends gm_array
"""

CELLS = """\
.subckt gm_unit vdda vss dp dn outp outn vprog vbpff vcmfb vbn vbp wmain=60u
xcasp outp vcp dp vss sg13_hv_nmos w=40u l=1u ng=4
xbstp vdda vss dp vprog vcp vbp regcas
xcasn outn vcn dn vss sg13_hv_nmos w=40u l=1u ng=4
xbstn vdda vss dn vprog vcn vbp regcas
.ends gm_unit
.subckt cmff vdda vss vcm vprog vbpff vbp
.ends cmff
.subckt cmfb vdda vss inp inn vcm cmout vbn vbp units=1
.ends cmfb
"""

# Node 2 split in two units, with Gm4 crossed onto node 1
FILTER = """\
.subckt filter vdda vss inp inn outp outn vprog vcm vbn vbp
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3
xarray  inp   inn   dp1   dn1   n1p   n1n   dp2   dn2   n2p   n2n   dp3   dn3
+       n2p   n2n   dp4   dn4   n2p   n2n   dp5   dn5   vss
+       gm_array
xcmff   vdda  vss   vcm   vprog vbpff vbp   cmff
* a comment between instances
xgm1    vdda  vss   dp1   dn1   n1p   n1n   vprog vbpff cmi1  vbn   vbp   gm_unit wmain=64.2u
xgm3    vdda  vss   dp2   dn2   n2p   n2n   vprog vbpff cmi2  vbn   vbp   gm_unit  $ node 2
xgm4a   vdda  vss   dp3   dn3   n1n   n1p   vprog vbpff cmi1  vbn   vbp   gm_unit
xgm4b   vdda  vss   dp4   dn4   n1n   n1p   vprog vbpff cmi1  vbn   vbp   gm_unit
xgm5    vdda  vss   dp5   dn5   outn  outp  vprog vbpff cmi3  vbn   vbp   gm_unit
xcmfb1  vdda  vss   n1p   n1n   vcm   cmo1  vbn   vbp   cmfb units=3
xcmfb2  vdda  vss   n2p   n2n   vcm   cmo2  vbn   vbp   cmfb units=1
xcmfb3  vdda  vss   outp  outn  vcm   cmo3  vbn   vbp   cmfb units=1
.ends filter
"""


def cells():
    library = distortion.subcircuits(CELLS)
    library.update(distortion.subcircuits(ARRAY))
    return library


def units_by_name(text=FILTER):
    return {unit.name: unit for unit in distortion.ladder(text, cells())}


# ---- Netlist reading ----------------------------------------------------------

def test_units_nodes_and_devices():
    units = units_by_name()
    assert sorted(units) == ["xgm1", "xgm3", "xgm4a", "xgm4b", "xgm5"]
    assert (units["xgm1"].input_node, units["xgm1"].output_node) == ("in", "n1")
    assert (units["xgm4b"].input_node, units["xgm4b"].output_node) == ("n2", "n1")
    assert (units["xgm5"].input_node, units["xgm5"].output_node) == ("n2", "out")
    devices = units["xgm4a"].devices
    assert [(d.drain_port, d.drain, d.gate_port, d.gate) for d in devices] == \
        [("dp3", "dp3", "gp3", "n2p"), ("dn3", "dn3", "gn3", "n2n")]
    assert units["xgm1"].params == {"wmain": "64.2u"}
    assert units["xgm4b"].pins["outp"] == "n1n"
    assert units["xgm4a"].cmfb.name == "xcmfb1"
    assert units["xgm3"].cmfb.name == "xcmfb2"
    assert units["xgm5"].cmfb.name == "xcmfb3"
    assert units["xgm5"].cmff.name == "xcmff"
    assert distortion.node_order(units.values()) == ["in", "n1", "n2", "out"]


def test_project_filter():
    with open(os.path.join(ROOT, "spice", "filter.spice")) as handle:
        text = handle.read()
    library = cells()
    with open(os.path.join(ROOT, "spice", "gm_array.spice")) as handle:
        library.update(distortion.subcircuits(handle.read()))
    units = {unit.name: unit for unit in distortion.ladder(text, library)}
    assert len(units) >= 8
    for name in ("xgm1a", "xgm1b", "xgm1c"):
        assert (units[name].input_node, units[name].output_node) == ("in", "n1")
    assert units["xgm2"].input_node == units["xgm2"].output_node == "n1"
    assert (units["xgm3"].input_node, units["xgm3"].output_node) == ("n1", "n2")
    assert units["xgm6"].input_node == units["xgm6"].output_node == "out"
    assert all(unit.cmff.name == "xcmff" for unit in units.values())


def test_unit_on_no_array_drain_fails():
    text = FILTER.replace("xgm5    vdda  vss   dp5", "xgm5    vdda  vss   dq5")
    with pytest.raises(BenchError, match="no drain"):
        units_by_name(text)


def test_outputs_on_two_nodes_fail():
    text = FILTER.replace("dp5   dn5   outn  outp", "dp5   dn5   outn  n2p ")
    with pytest.raises(BenchError, match="not the two sides"):
        units_by_name(text)


def test_two_cmfb_on_a_node_fail():
    text = FILTER.replace(".ends filter", "xcmfb4  vdda  vss   outn  outp  vcm   cmo3  vbn   vbp   cmfb\n.ends filter")
    with pytest.raises(BenchError, match="2 cmfb"):
        units_by_name(text)


def test_unit_not_named_xgm_fails():
    text = FILTER.replace("xgm3 ", "xga3 ")
    with pytest.raises(BenchError, match="xgm"):
        units_by_name(text)


def test_garbled_netlists_fail():
    with pytest.raises(BenchError, match="no .ends"):
        distortion.subcircuits(".subckt a b c\nr1 b c 1k\n")
    with pytest.raises(BenchError, match="continuation"):
        distortion.subcircuits("+ b c\n")
    with pytest.raises(BenchError, match="no .subckt filter"):
        distortion.ladder(CELLS, cells())
    with pytest.raises(BenchError, match="ports"):
        distortion.pin_map(distortion.instance("xgm1 a b gm_unit".split()), cells()["gm_unit"])


def test_deck_nets():
    assert distortion.deck_net("vss") == "0"
    assert distortion.deck_net("cmo3") == "cm3"
    assert distortion.deck_net("cmi3") == "cm3"
    assert distortion.deck_net("n2p") == "n2p"


def test_patched_cell_copy():
    text = distortion.subckt_text(cells()["gm_unit"], "gm_unit_ideal", {"regcas": "ideal"})
    copy = distortion.subcircuits(text)["gm_unit_ideal"]
    assert copy.ports == cells()["gm_unit"].ports
    assert copy.params == {"wmain": "60u"}
    assert [fields[-1] for fields in copy.elements if fields[0].startswith("xbst")] == ["ideal", "ideal"]
    assert "regcas" not in text


# ---- Readers --------------------------------------------------------------------

def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_ac_table(tmp_path):
    path = tmp_path / "ac.dat"
    write(path, [[1e5, 1.0, -2.0, 0.5, 0.25], [2e5, -3.0, 4.0, 0.0, -1.0]])
    table = distortion.read_ac(str(path), 2, (1e5, 2e5))
    assert table[1e5] == [complex(1, -2), complex(0.5, 0.25)]
    assert table[2e5] == [complex(-3, 4), complex(0, -1)]


def test_ac_table_errors(tmp_path):
    path = tmp_path / "ac.dat"
    write(path, [[1e5, 1.0, -2.0], [3e5, 1.0, 0.0]])
    with pytest.raises(BenchError, match="frequencies"):
        distortion.read_ac(str(path), 1, (1e5, 2e5))
    with pytest.raises(BenchError, match="rows"):
        distortion.read_ac(str(path), 1, (1e5, 2e5, 3e5))
    with pytest.raises(BenchError, match="columns"):
        distortion.read_ac(str(path), 2, (1e5, 3e5))
    path.write_text("1e5 1.0 garbage\n")
    with pytest.raises(BenchError, match="not a number"):
        distortion.read_ac(str(path), 1, (1e5,))
    with pytest.raises(BenchError):
        distortion.read_ac(str(tmp_path / "missing.dat"), 1, (1e5,))


def test_record_errors(tmp_path):
    path = tmp_path / "unit.dat"
    time = np.arange(100) * 1e-8
    write(path, [[t, 1.0, 2.0] for t in time])
    assert distortion.read_record(str(path), 3).shape == (100, 3)
    with pytest.raises(BenchError, match="columns"):
        distortion.read_record(str(path), 7)
    write(path, [[t * t, 1.0, 2.0] for t in time])
    with pytest.raises(BenchError, match="uniform"):
        distortion.read_record(str(path), 3)
    with pytest.raises(BenchError):
        distortion.read_record(str(tmp_path / "missing.dat"), 3)


def test_small_table_errors(tmp_path):
    path = tmp_path / "point.dat"
    write(path, [[-1e-3, 1.0, 2.0], [0.0, 1.1, 2.1], [1e-3, 1.2, 2.2]])
    assert distortion.read_point(str(path), 2)[2, 1] == pytest.approx(2.2)
    with pytest.raises(BenchError, match="rows"):
        distortion.read_table_small(str(path), 3, 4)
    path.write_text("0 1 nan\n0 1 2\n0 1 2\n")
    with pytest.raises(BenchError, match="finite"):
        distortion.read_point(str(path), 2)


# ---- Spectra --------------------------------------------------------------------

def tone_record(terms, start=0.0, stop=40e-6, step=10e-9):
    time = start + np.arange(round((stop - start) / step) + 1) * step
    signal = np.zeros_like(time)
    for amplitude, phase, frequency in terms:
        signal += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return time, signal


def test_phasors_referred_to_zero():
    terms = [(2.0, -0.7, 100e3), (0.01, 1.2, 300e3), (0.003, -2.9, 500e3)]
    time, signal = tone_record(terms)
    found = distortion.phasors(time, signal, 3.3e-6, 20e-6, (100e3, 300e3, 500e3))
    for (amplitude, phase, _), line in zip(terms, found):
        assert abs(line) == pytest.approx(amplitude, rel=1e-9)
        assert cmath.phase(line) == pytest.approx(phase, abs=1e-7)


def test_phasors_off_the_grid_fail():
    time, signal = tone_record([(1.0, 0.0, 100e3)])
    with pytest.raises(BenchError, match="whole line"):
        distortion.phasors(time, signal, 0.0, 20e-6, (125e3,))
    with pytest.raises(BenchError, match="misses"):
        distortion.phasors(time, signal, 30e-6, 20e-6, (100e3,))


def test_floor():
    time, signal = tone_record([(1.0, 0.0, 100e3), (1e-3, 0.5, 300e3), (1e-4, 0.0, 50e3)])
    assert distortion.floor_db(time, signal, 5e-6, 20e-6, 10e-6) == pytest.approx(-80, abs=1e-6)
    time, signal = tone_record([(1.0, 0.0, 100e3), (1e-3, 0.5, 300e3)])
    assert distortion.floor_db(time, signal, 5e-6, 20e-6, 10e-6) < -200
    with pytest.raises(BenchError, match="no line between"):
        distortion.floor_db(time, signal, 5e-6, 10e-6, 10e-6)


@pytest.mark.parametrize("a1, ratio", [(-40e-6, -0.13), (40e-6, -0.13), (-40e-6, 0.05)])
def test_cubic_ratio(a1, ratio):
    amplitude, phase = 0.27, -0.6
    time, drive = tone_record([(amplitude, phase, 100e3)])
    current = a1 * drive + a1 * ratio * drive ** 3
    first, third = distortion.phasors(time, current, 5e-6, 20e-6, (100e3, 300e3))
    drive_line = amplitude * cmath.exp(1j * phase)
    assert distortion.cubic_ratio(first, third, drive_line) == pytest.approx(ratio, rel=1e-7)
    with pytest.raises(BenchError):
        distortion.cubic_ratio(0, third, drive_line)


def test_polynomial_ratio():
    volts = np.arange(1.2, 2.2001, 0.002)
    amps = 1e-4 * (0.3 + 0.8 * (volts - 1.6) + 0.2 * (volts - 1.6) ** 2 - 0.1 * (volts - 1.6) ** 3)
    assert distortion.polynomial_ratio(volts, amps, 1.6, 0.28) == pytest.approx(-0.125, rel=1e-6)
    assert distortion.polynomial_ratio(volts, -amps, 1.6, 0.28) == pytest.approx(-0.125, rel=1e-6)
    with pytest.raises(BenchError, match="points"):
        distortion.polynomial_ratio(volts, amps, 1.6, 0.004)


def test_period_and_step():
    assert distortion.period_of((300e3, 400e3)) == pytest.approx(10e-6)
    assert distortion.period_of((100e3,)) == pytest.approx(10e-6)
    with pytest.raises(BenchError):
        distortion.period_of((100.5,))
    assert distortion.time_step((100e3,)) == pytest.approx(25e-9)
    assert distortion.time_step((300e3, 400e3)) == pytest.approx(12.5e-9)


# ---- Budget ---------------------------------------------------------------------

def test_projection():
    parts = {"a": 4e-4, "b": 4e-4j}
    total = sum(parts.values())
    assert distortion.projection(parts["a"], total) == pytest.approx(0.5)
    assert distortion.projection(parts["a"], total) + distortion.projection(parts["b"], total) \
        == pytest.approx(1.0)
    assert distortion.projection(-parts["a"], parts["a"]) == pytest.approx(-1.0)
    with pytest.raises(BenchError):
        distortion.projection(1.0, 0)


def test_dominant_in_both_orders():
    big_in_quadrature = {"small": 1.0, "large": 1.2j, "other": 0.9}
    assert distortion.dominant(big_in_quadrature) == "small"
    assert distortion.dominant(dict(reversed(list(big_in_quadrature.items())))) == "small"
    plain = {"a": 3.0, "b": 1.0}
    assert distortion.dominant(plain) == "a"
    assert distortion.dominant({"b": 1.0, "a": 3.0}) == "a"
    cancelling = {"a": 2.0, "b": -1.5}
    assert distortion.dominant(cancelling) == "a"
    with pytest.raises(BenchError):
        distortion.dominant({})


def test_square_law_fit():
    beta, threshold, vds, gate = 4e-4, 0.72, 0.2065, 1.59
    current = beta * ((gate - threshold) * vds - vds ** 2 / 2)
    conductance = beta * vds
    assert distortion.square_law(current, conductance, vds, gate) == pytest.approx((beta, threshold))
    with pytest.raises(BenchError, match="triode"):
        distortion.square_law(-current, conductance, vds, gate)


def test_cosine_expression():
    text = distortion.cosine(1.5, [(0.25, -0.5, 1e5), (-0.1, 0.25, 3e5), (0.0, 0.0, 4e5)])
    assert text == ("1.500000000 +2.500000000e-01*cos(6.283185307e+05*time-0.500000000)"
                    " -1.000000000e-01*cos(1.884955592e+06*time+0.250000000)")


def test_node_common():
    time, differential = tone_record([(0.5, -0.4, 100e3)])
    _, second = tone_record([(7e-3, 1.1, 200e3), (1.5e-3, -2.0, 400e3), (1e-7, 0.0, 300e3)])
    quiet = 1.59
    sides = {"n2": (quiet - 5.8e-3 + second + differential / 2, quiet - 5.8e-3 + second - differential / 2)}
    point = {"dc_n2p": quiet + 1e-4, "dc_n2n": quiet - 1e-4}
    terms = distortion.node_common(time, sides, point, 10e-6, 20e-6, 10e-6, 100e3)["n2"]
    assert terms[0][0] == pytest.approx(-5.8e-3, abs=1e-9)
    assert terms[0][2] == 0.0
    by_frequency = {round(frequency): (amplitude, phase) for amplitude, phase, frequency in terms[1:]}
    assert sorted(by_frequency) == [200000, 400000]
    assert by_frequency[200000][0] == pytest.approx(7e-3, rel=1e-9)
    assert by_frequency[200000][1] == pytest.approx(1.1, abs=1e-7)
    assert by_frequency[400000][1] == pytest.approx(-2.0, abs=1e-7)
