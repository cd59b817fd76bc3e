"""QVCO bench runner tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import qvco_run  # noqa: E402
from qvco_post import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends sg13g2_inv_1
.subckt pair c_p c_n e_p vss
xqp c_p b_p e_p vss npn13G2 Nx=2 ; comment
.ends pair
.subckt qvco ti_p ti_n tail vbt vss
xpi ti_p ti_n ei_p vss pair
xqd vbb vbb vss vss npn13G2 nx=1
xqk ti_p vbt ke vss npn13G2 Nx=1
.ends qvco
.subckt qvco_tail tail vbt vss
xqt0 tail vbt te0 vss npn13G2 Nx=4
xqt1 tail
+ vbt te1 vss npn13G2 Nx=4
.ends qvco_tail
.subckt qvco_bank tp tn vtune vdd vss
xinv g0 b0 vdd vss sg13g2_inv_1
xs0 a0 g0 k0 vss sg13_lv_nmos w=14u l=0.13u rfmode=1
xvap vtune vap vtune vss sg13_lv_nmos w=20u l=0.5u
.ends qvco_bank
.subckt prebuf tp vbt vss
xqf vcc tp op vss npn13G2 Nx=2
.ends prebuf
.subckt osc vtune vbt vdd vss
xcore ti_p ti_n tail vbt vss qvco
xtail tail vbt vss qvco_tail
xbi ti_p ti_n vtune vdd vss qvco_bank
xpi ti_p vbt vss prebuf
.ends osc
"""
TOP = [("xclk", ["vtune", "vbt", "vdd", "0"], "clocks")]
CLOCKS = ".subckt clocks vtune vbt vdd vss\nxosc vtune vbt vdd vss osc\n.ends clocks\n"


def found_devices():
    return qvco_run.devices(qvco_run.read_subcircuits([NETLIST, CLOCKS]), TOP)


def test_devices_follow_the_hierarchy(monkeypatch):
    print("devices: HBTs under the core and tail, tank sg13_lv devices, logic and buffers left out")
    monkeypatch.setattr(qvco_run, "OSCILLATOR", "xclk.xosc")
    found = found_devices()
    hbts = {device["path"]: device for device in found["hbt"]}
    assert sorted(hbts) == ["xclk.xosc.xcore.xpi.xqp", "xclk.xosc.xcore.xqd", "xclk.xosc.xcore.xqk",
                            "xclk.xosc.xtail.xqt0", "xclk.xosc.xtail.xqt1"]
    assert [path for path, device in hbts.items() if device["kick"]] == ["xclk.xosc.xcore.xqk"]
    roles = {path: qvco_run.Bench.role(device) for path, device in hbts.items()}
    assert roles["xclk.xosc.xcore.xpi.xqp"] == "core" and roles["xclk.xosc.xtail.xqt0"] == "tail"
    assert roles["xclk.xosc.xcore.xqk"] is None and roles["xclk.xosc.xcore.xqd"] is None
    assert hbts["xclk.xosc.xcore.xpi.xqp"]["c"] == "xclk.xosc.ti_p"
    assert hbts["xclk.xosc.xcore.xpi.xqp"]["b"] == "xclk.xosc.xcore.xpi.b_p"
    assert hbts["xclk.xosc.xcore.xqd"]["e"] == "0"
    assert [device["path"] for device in qvco_run.tail_devices(found)] == ["xclk.xosc.xtail.xqt0",
                                                                          "xclk.xosc.xtail.xqt1"]
    lv = {device["path"]: device["nets"] for device in found["lv"]}
    assert sorted(lv) == ["xclk.xosc.xbi.xs0", "xclk.xosc.xbi.xvap"]
    assert lv["xclk.xosc.xbi.xvap"] == ["vtune", "xclk.xosc.xbi.vap", "vtune", "0"]
    assert "qvco_tail" in found["cells"]


def test_probes_match_the_measures(monkeypatch):
    print("measure_text: every expected probe is echoed, equal nets are skipped")
    monkeypatch.setattr(qvco_run, "OSCILLATOR", "xclk.xosc")
    found = found_devices()
    text = qvco_run.measure_text(found)
    expected = qvco_run.expected_probes(found)
    for kind, name in expected:
        assert f"echo qvco_probe {kind} {name} = " in text
    assert text.count("echo qvco_probe") == len(expected)
    assert ("lv", "xclk.xosc.xbi.xvap:ds") not in expected
    assert "vecmax(v(xclk.xosc.xcore.xqd.c)" not in text
    assert "@q.xclk.xosc.xtail.xqt0.qnpn13g2[ic] + @q.xclk.xosc.xtail.xqt1.qnpn13g2[ic]" in text
    probes = qvco_run.probe_text(found, {"xclk.xosc.xtail.xqt0": 2.5})
    assert ".ic v(xclk.xosc.xtail.xqt0.t)=2.5" in probes


def test_devices_fail_on_a_broken_netlist(monkeypatch):
    print("devices: a wrong port count and a netlist without HBTs fail")
    monkeypatch.setattr(qvco_run, "OSCILLATOR", "xclk.xosc")
    cells = qvco_run.read_subcircuits([NETLIST, CLOCKS.replace("vdd vss osc", "vss osc")])
    with pytest.raises(qvco_run.RunError):
        qvco_run.devices(cells, TOP)
    cells = qvco_run.read_subcircuits([NETLIST.replace("npn13G2", "npn13G2v"), CLOCKS])
    with pytest.raises(qvco_run.RunError):
        qvco_run.devices(cells, TOP)
    monkeypatch.setattr(qvco_run, "TAIL_NET", "nowhere")
    with pytest.raises(qvco_run.RunError):
        qvco_run.tail_devices(found_devices())


def test_set_params():
    print("set_params: values replaced once, a missing name fails")
    deck = ".param band0=0 band1=0\n.param tstop=12n\n"
    text = qvco_run.set_params(deck, {"band1": 1, "tstop": "24n"})
    assert ".param band0=0 band1=1\n" in text and ".param tstop=24n" in text
    with pytest.raises(qvco_run.RunError):
        qvco_run.set_params(deck, {"vt": 0.3})


class FakeBench(qvco_run.Bench):
    """The bench's search and summary over amplitudes given by band and code."""

    def __init__(self, folder, amplitude):
        self.folder = folder
        self.amplitude = amplitude
        self.detector = False
        self.results = {}
        self.asked = []
        self.found = {"hbt": [{"path": "xq", "kick": False}, {"path": "xqk", "kick": True}]}

    def get(self, point, thermal=None):
        self.asked.append((point.band, point.vtune, point.code, point.order))
        if point.name not in self.results:
            self.results[point.name] = self.result(point)
        return self.results[point.name]

    def result(self, point):
        amplitude = self.amplitude(point.band, point.code)
        stress = 0.8 + amplitude + (0.1 if point.vtune == 0.8 else 0.0)
        lag = 0.75 if point.order == "q" and point.code == 7 and getattr(self, "wrong", False) else 0.25
        return {"freq_ghz": 9.5 + 0.2 * point.band + 0.6 * (point.vtune - 0.55), "amplitude_v": amplitude,
                "amplitude_i_v": amplitude, "amplitude_q_v": amplitude,
                "tail_ma": 4 + 0.5 * point.code, "lag": lag, "label": point.name, "thermal": {"xq": 10.0},
                "probes": {("lv", "xs0:dg"): stress, ("vce", "xq"): 1.5 + amplitude,
                           ("vbc", "xq"): amplitude - getattr(self, "vbc_drop", 0.3),
                           ("vcb", "xq"): 1.0, ("vce", "xqk"): 2.5 + amplitude, ("vbc", "xqk"): 0.5,
                           ("vcb", "xqk"): 2.0 + amplitude, ("thermal", "xq"): 10.0}}


def test_calibration_search(tmp_path):
    print("calibrate: steps from the guess until a passing code has a failing one below it")
    bench = FakeBench(tmp_path, lambda band, code: 0.315 + 0.03 * code - 0.01 * band)
    assert bench.calibrate(0) == 5
    assert [code for band, vtune, code, order in bench.asked] == [3, 4, 5]
    bench.asked.clear()
    assert bench.calibrate(7) == 7
    assert [code for band, vtune, code, order in bench.asked] == [3, 4, 5, 6, 7]
    low = FakeBench(tmp_path, lambda band, code: 0.40 + 0.03 * code)
    assert low.calibrate(4) == 2
    assert [code for band, vtune, code, order in low.asked] == [3, 2, 1]
    loud = FakeBench(tmp_path, lambda band, code: 0.6)
    assert loud.calibrate(4) == 0
    quiet = FakeBench(tmp_path, lambda band, code: 0.2)
    assert quiet.calibrate(5) == 7
    assert [qvco_run.Bench.source(band) for band in qvco_run.BANDS] == [0, 0, 4, 4, 4, 4, 7, 7]


def test_summary_figures(tmp_path):
    print("summary: tuning, calibrated amplitudes, stress worst and order from known results")
    bench = FakeBench(tmp_path, lambda band, code: 0.315 + 0.03 * code - 0.01 * band)
    bands = {band: bench.band(band) for band in qvco_run.BANDS}
    orders = {(code, order): bench.order(code, order) for code in (0, 7) for order in "iq"}
    figures = {}
    for line in qvco_run.summary(bench, bands, orders):
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    assert figures["fmin_ghz"] == [pytest.approx(9.35)]
    assert figures["fmax_ghz"] == [pytest.approx(11.05)]
    assert figures["overlap_pct"] == [pytest.approx(50.0)]
    assert figures["kvco_b3_mhz_v"] == [pytest.approx(600.0)]
    assert figures["amp_cal_v"] == [pytest.approx(0.465), pytest.approx(0.455), pytest.approx(0.455)]
    assert figures["cal_code_b0"] == [5.0] and figures["cal_code_b4"] == [6.0] and figures["cal_code_b7"] == [7.0]
    assert "cal_code_b3" not in figures
    assert bands[3]["code"] == 6 and bands[1]["code"] == 5 and bands[6]["code"] == 7
    assert figures["amp_b7_c7_v"] == [pytest.approx(0.315 + 0.21 - 0.07)]
    assert figures["tail_b4_c3_ma"] == [pytest.approx(5.5)]
    assert "amp_b4_c1_v" not in figures

    # stress one code above the calibrated one; band 0 stops at 5 and runs 6
    assert figures["lv_stress_v"] == [pytest.approx(0.8 + 0.495 + 0.1)]
    assert figures["hbt_vce_v"] == [pytest.approx(1.5 + 0.495)]
    assert figures["hbt_vbc_v"] == [pytest.approx(0.495 - 0.3)]
    assert figures["kick_vce_v"] == [pytest.approx(2.5 + 0.495)]
    assert figures["kick_vcb_v"] == [pytest.approx(2.0 + 0.495)]
    assert figures["i_leads_q"] == [1.0]
    assert (tmp_path / "tuning.csv").read_text().count("\n") == 1 + 16 + 3

    wrong = FakeBench(tmp_path, bench.amplitude)
    wrong.wrong = True
    wrong.vbc_drop = 1.0
    orders = {(code, order): wrong.order(code, order) for code in (0, 7) for order in "iq"}
    lines = qvco_run.summary(wrong, {band: wrong.band(band) for band in qvco_run.BANDS}, orders)
    assert "i_leads_q = 0" in lines
    assert "iq_error_deg = 180.00" in lines
    assert "hbt_vbc_v = 0.0000" in lines


def test_main_needs_the_environment(monkeypatch, tmp_path):
    print("main: no header or netlist fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert qvco_run.main([]) == 1


def test_template_takes_every_parameter():
    print("template: each point parameter is on a .param line once, the oscillator is placed")
    deck = qvco_run.TEMPLATE.read_text()
    point = qvco_run.Point(5, 0.3, 6, "order", "q", stretch=2.0, injection_hz=9.9e9)
    text = qvco_run.set_params(deck, point.params())
    assert ".param band0=1 band1=0 band2=1 vt=0.3" in text
    assert ".param code0=0 code1=1 code2=1" in text
    assert f".param tstop={2 * qvco_run.RUN_NS['order']:g}n" in text
    assert ".param inj=0.0027 inj_q=90 finj=9.9e+09" in text
    assert any(name == "xclk" and cell == "qpll_clocks" for name, _, cell in qvco_run.top_instances(deck))
    assert point.name == "b5_v030_c6_q_o"
    assert point.longer().name == point.name and point.longer().stretch == 4.0
